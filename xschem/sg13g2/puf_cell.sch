v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up-fingerprint bitcell, SG13G2. Sizes from doc/sizing.md} -340 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -100 0 0 {name=Mpullup_q
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 100 0 0 {name=Mpulldown_q
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 0 0 0 {name=Maccess_q
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 1 {name=Mpullup_qb
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 1 {name=Mpulldown_qb
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 1 {name=Maccess_qb
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -100 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -100 -100 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -100 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -140 -100 0 0 {name=l4 lab=QB}
C {lab_pin.sym} -100 70 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -100 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -100 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -140 100 0 0 {name=l8 lab=QB}
C {lab_pin.sym} 100 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 100 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 100 -70 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 140 -100 0 1 {name=l12 lab=Q}
C {lab_pin.sym} 100 70 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 100 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 100 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l16 lab=Q}
C {lab_pin.sym} -240 -30 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -280 0 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -240 30 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -240 0 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 240 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 280 0 0 1 {name=l22 lab=WL}
C {lab_pin.sym} 240 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 240 0 0 0 {name=l24 lab=VSS}
C {iopin.sym} -320 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -320 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -320 -200 0 0 {name=p3 lab=WL}
C {iopin.sym} -320 -180 0 0 {name=p4 lab=Q}
C {iopin.sym} -320 -160 0 0 {name=p5 lab=QB}
C {iopin.sym} -320 -140 0 0 {name=p6 lab=VDD}
C {iopin.sym} -320 -120 0 0 {name=p7 lab=VSS}
