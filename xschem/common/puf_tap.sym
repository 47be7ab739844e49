v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=puf_tap.sch
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 60 60 60 {}
L 4 -60 -10 -60 60 {}
L 4 60 -10 60 60 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
L 4 60 10 80 10 {}
T {VDD} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
L 4 60 30 80 30 {}
T {VSS} 55 24 0 1 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
