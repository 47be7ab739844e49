# Latch sizes of one least finger each

set latch(input_width) 0.42
set latch(input_length) 0.15
set latch(input_fingers) 1
set latch(tail_width) 0.42
set latch(tail_length) 0.15
set latch(tail_fingers) 1
set latch(cross_n_width) 0.42
set latch(cross_n_length) 0.15
set latch(cross_n_fingers) 1
set latch(cross_p_width) 0.42
set latch(cross_p_length) 0.15
set latch(cross_p_fingers) 1
set latch(reset_width) 0.42
set latch(reset_length) 0.15
set latch(reset_fingers) 1
set latch(buffer_n_width) 0.42
set latch(buffer_n_length) 0.15
set latch(buffer_p_width) 0.42
set latch(buffer_p_length) 0.15
set latch(load_ff) 7.3
