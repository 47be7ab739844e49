* Symmetric cell whose devices list source before drain on one side only
.subckt puf_cell BL BLB WL Q QB VDD VSS
X0 Q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 VDD QB Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 QB WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X5 VSS QB Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 Q QB 5e-16
Cw1 Q VSS 1e-15
Cw2 QB VSS 1e-15
.ends puf_cell
