v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM bit line latch with output inverters, SKY130. Sizes from sizes/sky130_latch.tcl, which xschem/sky130/xschemrc reads} -760 -480 0 0 0.4 0.4 {}
C {ipin.sym} -740 -420 0 0 {name=p1 lab=CLK}
C {ipin.sym} -740 -400 0 0 {name=p2 lab=INP}
C {ipin.sym} -740 -380 0 0 {name=p3 lab=INN}
C {opin.sym} -740 -360 0 0 {name=p4 lab=OUTP}
C {opin.sym} -740 -340 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -740 -320 0 0 {name=p6 lab=VDD}
C {iopin.sym} -740 -300 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -520 -200 0 0 {name=Mreset_drain_p
L="tcleval($latch(reset_length))"
W="tcleval($latch(reset_width))"
nf=1
mult="tcleval($latch(reset_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -500 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -500 -170 0 1 {name=l2 lab=drain_p}
C {lab_pin.sym} -500 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -540 -200 0 0 {name=l4 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -360 -200 0 0 {name=Mreset_latch_p
L="tcleval($latch(reset_length))"
W="tcleval($latch(reset_width))"
nf=1
mult="tcleval($latch(reset_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -340 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -340 -170 0 1 {name=l6 lab=latch_p}
C {lab_pin.sym} -340 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -380 -200 0 0 {name=l8 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 0 {name=Mcross_p_p
L="tcleval($latch(cross_p_length))"
W="tcleval($latch(cross_p_width))"
nf=1
mult="tcleval($latch(cross_p_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -140 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -140 -170 0 1 {name=l10 lab=latch_p}
C {lab_pin.sym} -140 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=latch_n}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=Mcross_n_p
L="tcleval($latch(cross_n_length))"
W="tcleval($latch(cross_n_width))"
nf=1
mult="tcleval($latch(cross_n_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -140 -30 0 1 {name=l13 lab=latch_p}
C {lab_pin.sym} -140 30 0 1 {name=l14 lab=drain_p}
C {lab_pin.sym} -140 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l16 lab=latch_n}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=Minput_p
L="tcleval($latch(input_length))"
W="tcleval($latch(input_width))"
nf=1
mult="tcleval($latch(input_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -140 170 0 1 {name=l17 lab=drain_p}
C {lab_pin.sym} -140 230 0 1 {name=l18 lab=tail}
C {lab_pin.sym} -140 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -180 200 0 0 {name=l20 lab=INP}
C {sky130_fd_pr/pfet_01v8.sym} -680 -200 0 0 {name=Mbuffer_p_p
L="tcleval($latch(buffer_p_length))"
W="tcleval($latch(buffer_p_width))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -660 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -660 -170 0 1 {name=l22 lab=OUTP}
C {lab_pin.sym} -660 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -700 -200 0 0 {name=l24 lab=latch_p}
C {sky130_fd_pr/nfet_01v8.sym} -680 0 0 0 {name=Mbuffer_n_p
L="tcleval($latch(buffer_n_length))"
W="tcleval($latch(buffer_n_width))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -660 -30 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} -660 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -660 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -700 0 0 0 {name=l28 lab=latch_p}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 1 {name=Mreset_drain_n
L="tcleval($latch(reset_length))"
W="tcleval($latch(reset_width))"
nf=1
mult="tcleval($latch(reset_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 500 -170 0 0 {name=l30 lab=drain_n}
C {lab_pin.sym} 500 -200 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=l32 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 1 {name=Mreset_latch_n
L="tcleval($latch(reset_length))"
W="tcleval($latch(reset_width))"
nf=1
mult="tcleval($latch(reset_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 340 -170 0 0 {name=l34 lab=latch_n}
C {lab_pin.sym} 340 -200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 380 -200 0 1 {name=l36 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 1 {name=Mcross_p_n
L="tcleval($latch(cross_p_length))"
W="tcleval($latch(cross_p_width))"
nf=1
mult="tcleval($latch(cross_p_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 140 -170 0 0 {name=l38 lab=latch_n}
C {lab_pin.sym} 140 -200 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 180 -200 0 1 {name=l40 lab=latch_p}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 1 {name=Mcross_n_n
L="tcleval($latch(cross_n_length))"
W="tcleval($latch(cross_n_width))"
nf=1
mult="tcleval($latch(cross_n_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -30 0 0 {name=l41 lab=latch_n}
C {lab_pin.sym} 140 30 0 0 {name=l42 lab=drain_n}
C {lab_pin.sym} 140 0 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l44 lab=latch_p}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 1 {name=Minput_n
L="tcleval($latch(input_length))"
W="tcleval($latch(input_width))"
nf=1
mult="tcleval($latch(input_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 170 0 0 {name=l45 lab=drain_n}
C {lab_pin.sym} 140 230 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 140 200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 180 200 0 1 {name=l48 lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 1 {name=Mbuffer_p_n
L="tcleval($latch(buffer_p_length))"
W="tcleval($latch(buffer_p_width))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 660 -170 0 0 {name=l50 lab=OUTN}
C {lab_pin.sym} 660 -200 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 700 -200 0 1 {name=l52 lab=latch_n}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 1 {name=Mbuffer_n_n
L="tcleval($latch(buffer_n_length))"
W="tcleval($latch(buffer_n_width))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 660 30 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l56 lab=latch_n}
C {sky130_fd_pr/nfet_01v8.sym} -20 380 0 0 {name=Mtail
L="tcleval($latch(tail_length))"
W="tcleval($latch(tail_width))"
nf=1
mult="tcleval($latch(tail_fingers))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 350 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 0 410 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 0 380 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -40 380 0 0 {name=l60 lab=CLK}
