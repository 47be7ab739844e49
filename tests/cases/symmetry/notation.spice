* Symmetric cell in mixed SPICE notation: case, continuations, comments and scale factors
.SUBCKT PUF_CELL bl blb wl q qb vdd vss
* The devices, two of them over continuation lines
x0 bl wl q vss SKY130_FD_PR__NFET_01V8
+ W=0.42 L=0.3
X1 VSS Q QB VSS sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 $ spaces about the equals signs
X2 vdd q qb vdd sky130_fd_pr__pfet_01v8 ad='0.42 * 0.29' w=0.42
+ l=0.15
M3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
X4 QB WL BLB VSS sky130_fd_pr__nfet_01v8 w=420m l=300m
X5 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* The capacitors, equal pairs in different notations
Cw0 BL BLB 4.654e-17
cw1 bl q 0.1f
Cw2 BL QB 100a
Cw3 BLB Q 1E-16
Cw4 BLB QB 0.0001P
Cw5 Q QB 0.5fF
Cw6 Q VDD 300A ; an end-of-line comment
Cw7 Q
+ VSS 9e-16
Cw8 Q WL .1f
Cw9 QB VDD 3e-16
Cw10 QB VSS 0.9F
Cw11 QB WL 1.0e-1f
.ends
