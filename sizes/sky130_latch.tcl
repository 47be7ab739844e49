# SKY130 latch sizes

# Provisional hand sizes, to be replaced by the sizes that bin/moot latch writes here.
# Widths and lengths are in um, width per finger. The input pair's 4 fingers of 1.0 by
# 0.5 um give 2 um2 a device, for about 4.3 mV of pair sigma against the kit's 6.1 mV
# at 2 by 0.5 um (design review, finding 6). load_ff is the bit line of the extracted
# puf_tile8 at tt, 7.32 fF: eight access drains, the wiring and the coupling to both
# neighbours, from the charge that a 50 mV step below VDD on BL[0] drew with every other
# line held (signoff extract signoff/puf_sky130.toml puf_tile8, then one ngspice probe
# outside the project).
set latch(input_width) 1.0
set latch(input_length) 0.5
set latch(input_fingers) 4
set latch(tail_width) 1.0
set latch(tail_length) 0.15
set latch(tail_fingers) 2
set latch(cross_n_width) 1.0
set latch(cross_n_length) 0.15
set latch(cross_n_fingers) 2
set latch(cross_p_width) 1.0
set latch(cross_p_length) 0.15
set latch(cross_p_fingers) 2
set latch(reset_width) 0.42
set latch(reset_length) 0.15
set latch(reset_fingers) 1
set latch(buffer_n_width) 0.42
set latch(buffer_n_length) 0.15
set latch(buffer_p_width) 0.84
set latch(buffer_p_length) 0.15
set latch(load_ff) 7.3
