* Net QB without a capacitor
.subckt puf_cell BL BLB WL Q QB VDD VSS
X0 BL WL Q VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.3
X1 VSS Q QB VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 VDD Q QB VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 QB WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.3
X5 Q QB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 BL BLB 4.654e-17
Cw1 BL Q 1e-16
Cw3 BLB Q 1e-16
Cw6 Q VDD 3e-16
Cw7 Q VSS 9e-16
Cw8 Q WL 1e-16
Cw12 VDD VSS 2.5805e-16
Cw13 VSS WL 5.6152e-16
.ends puf_cell
