# Start-up statistics written for the fhd tests, not by bin/moot skew
kit sky130
corner tt
sigma_m 0.4
sigma_n 0.01
ones_single 0.5
fhd 0.03125
