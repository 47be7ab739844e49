* Symmetric cell from "rc" extraction, with Q, QB and BL split into pieces named NET__*
* Q's capacitance to VSS and to QB lies on two pieces, QB's on one, so only the sums agree.
.subckt puf_cell BL BLB WL Q QB VDD VSS
X0 BL__a_612_n410n1 WL Q__a_402_n410n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X1 VSS Q QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VDD Q QB__a_n402_0n1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 QB WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X5 Q__a_402_n410n2 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 Q Q__a_402_n410n2 21.4
Rw1 QB QB__a_n402_0n1 21.4
Rw2 BL BL__a_612_n410n1 3.2
Cw0 BL BLB 4.654e-17
Cw1 BL Q 1e-16
Cw2 BL QB 1e-16
Cw3 BLB Q 1e-16
Cw4 BLB QB 1e-16
Cw5 Q QB 2e-16
Cw6 Q__a_402_n410n2 QB__a_n402_0n1 3e-16
Cw7 Q VDD 3e-16
Cw8 Q VSS 4e-16
Cw9 Q__a_402_n410n2 VSS 5e-16
Cw10 Q WL 1e-16
Cw11 QB VDD 3e-16
Cw12 QB__a_n402_0n1 VSS 9e-16
Cw13 QB WL 1e-16
Cw14 VDD VSS 2.5805e-16
Cw15 VSS WL 5.6152e-16
.ends puf_cell
