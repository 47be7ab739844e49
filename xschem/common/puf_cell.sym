v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=puf_cell.sch
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 100 60 100 {}
L 4 -60 -10 -60 100 {}
L 4 60 -10 60 100 {}
B 5 -82.5 7.5 -77.5 12.5 {name=BL dir=inout}
L 4 -80 10 -60 10 {}
T {BL} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=BLB dir=inout}
L 4 -80 30 -60 30 {}
T {BLB} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=WL dir=in}
L 4 -80 50 -60 50 {}
T {WL} -55 44 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=Q dir=inout}
L 4 60 10 80 10 {}
T {Q} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=QB dir=inout}
L 4 60 30 80 30 {}
T {QB} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
L 4 60 50 80 50 {}
T {VDD} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
L 4 60 70 80 70 {}
T {VSS} 55 64 0 1 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
