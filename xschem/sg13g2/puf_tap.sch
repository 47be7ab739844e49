v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate tap of the bitcell row, SG13G2. No devices} -200 -120 0 0 0.4 0.4 {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -40 0 0 {name=p2 lab=VSS}
