# Latch sizes with odd finger counts, a longer cross-coupled n pair and wide inverters

set latch(input_width) 0.8
set latch(input_length) 0.3
set latch(input_fingers) 3
set latch(tail_width) 1.5
set latch(tail_length) 0.15
set latch(tail_fingers) 3
set latch(cross_n_width) 0.6
set latch(cross_n_length) 0.2
set latch(cross_n_fingers) 1
set latch(cross_p_width) 0.7
set latch(cross_p_length) 0.15
set latch(cross_p_fingers) 3
set latch(reset_width) 0.5
set latch(reset_length) 0.15
set latch(reset_fingers) 2
set latch(buffer_n_width) 1.0
set latch(buffer_n_length) 0.15
set latch(buffer_p_width) 2.0
set latch(buffer_p_length) 0.18
set latch(load_ff) 7.3
