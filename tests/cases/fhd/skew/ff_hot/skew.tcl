# Start-up statistics written for the fhd tests, not by bin/moot skew
kit sky130
corner ff_hot
sigma_m 0.1
sigma_n 0.003
ones_single 0.5
fhd 0.015625
