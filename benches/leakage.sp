Bitcell hold leakage

* Hold both stored states with the word line off and both bit lines at the supply.
* Each state is a separate cell, so one operating point gives both.
.param supply = {vdd}

xone BL_one BLB_one WL_one Q_one QB_one VDD_one VSS_one puf_cell
xzero BL_zero BLB_zero WL_zero Q_zero QB_zero VDD_zero VSS_zero puf_cell

* Supply each cell from its own sources so that each current is read alone.
vdd_one VDD_one 0 {supply}
vbl_one BL_one 0 {supply}
vblb_one BLB_one 0 {supply}
vwl_one WL_one 0 0
vss_one VSS_one 0 0
vdd_zero VDD_zero 0 {supply}
vbl_zero BL_zero 0 {supply}
vblb_zero BLB_zero 0 {supply}
vwl_zero WL_zero 0 0
vss_zero VSS_zero 0 0

* Set the stored states.
.nodeset v(Q_one)={supply} v(QB_one)=0 v(Q_zero)=0 v(QB_zero)={supply}

.control
op
let one = -(i(vdd_one) + i(vbl_one) + i(vblb_one))
let zero = -(i(vdd_zero) + i(vbl_zero) + i(vblb_zero))
let q_one = v(Q_one)
let q_zero = v(Q_zero)
echo "state_one_q_v = $&q_one"
echo "state_zero_q_v = $&q_zero"
if q_one < 0.9 * v(VDD_one)
  echo "leakage: the cell storing one did not hold it"
  quit 1
end
if q_zero > 0.1 * v(VDD_zero)
  echo "leakage: the cell storing zero did not hold it"
  quit 1
end
let worst = max(one, zero) * 1e12
echo "hold_pa = $&worst"
.endc
.end
