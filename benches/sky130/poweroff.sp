Bitcell power-off and discharge, SKY130

* The sequence and its checks are in benches/poweroff.spice. SKY130 sets mc_mm_switch to 1
* in its mismatch samples and to 0 without them.
vmismatch mismatch_node 0 {mc_mm_switch}
.include "benches/poweroff.spice"
.end
