# Square-law parameters of the bitcell devices, sky130
# Test case of tests/cli.test: the pull-up has no fit.
kit sky130
supply 1.8
device pulldown nfet sky130_fd_pr__nfet_01v8 0.42 0.15
device pullup pfet sky130_fd_pr__pfet_01v8 0.42 0.15
device access nfet sky130_fd_pr__nfet_01v8 0.42 0.3
fit access tt 27 {vth 0.585 beta 0.000223 lambda 0.219 ioff 2.03e-12}
fit pulldown tt 27 {vth 0.653 beta 0.000242 lambda 0.780 ioff 1.84e-12}
