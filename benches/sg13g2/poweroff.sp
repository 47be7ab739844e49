Bitcell power-off and discharge, SG13G2

* The sequence and its checks are in benches/poweroff.spice. SG13G2 defines its mismatch
* parameter sg13g2_lv_nmos_delvto_mm only in its mismatch sections, so a run without
* mismatch stops on an undefined parameter.
vmismatch mismatch_node 0 {sg13g2_lv_nmos_delvto_mm}
.include "benches/poweroff.spice"
.end
