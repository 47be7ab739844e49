Hold SNM by noise sources in the loop, SKY130

* Hold at 27 C and 1.8 V, word line off and both bit lines at the supply.
* snm_loop.test adds the tt models and the subcircuit puf_loop below the title:
* puf_cell with its inverter gates brought out, GATE_Q driving Q and GATE_QB driving QB.
* Each gate is driven by the other storage node through the DC source vnoise, with the
* signs that push the stored state toward flipping. The tt models carry no mismatch,
* so one cell for each stored state shares the sweep.
.temp 27
.param vdd=1.8

xzero BL BLB WL Q_zero QB_zero GATE_Q_zero GATE_QB_zero VDD VSS puf_loop
xone BL BLB WL Q_one QB_one GATE_Q_one GATE_QB_one VDD VSS puf_loop

vsupply VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vwl WL 0 0
vnoise noise 0 0

* Storing zero: raise the input of the inverter that drives QB, lower the other.
ezero_qb GATE_QB_zero Q_zero noise 0 1
ezero_q QB_zero GATE_Q_zero noise 0 1

* Storing one: raise the input of the inverter that drives Q, lower the other.
eone_q GATE_Q_one QB_one noise 0 1
eone_qb Q_one GATE_QB_one noise 0 1

.nodeset v(Q_zero)=0 v(QB_zero)={vdd} v(Q_one)={vdd} v(QB_one)=0

.control
* Step vnoise by 0.5 mV up to VDD / 2, the largest square possible.
* Each point starts from the one before, so the stored state holds until it cannot.
set wr_singlescale
dc vnoise 0 0.9 0.5m
wrdata loop.txt v(q_zero) v(qb_zero) v(q_one) v(qb_one)
.endc
.end
