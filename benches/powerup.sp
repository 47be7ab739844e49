Tile power-up, read through the bit lines
* The tile powers up with its word lines at VSS and every bit line on VDD. VDD rises
* from 0, from the operating point at VDD = 0, at the slope of 10 us for the corner
* supply, with a step of at most 10 ns, and holds for 100 ns at a fixed fraction of the
* corner supply past the clean tile's resolve supply (the bench proves it). VDD then
* steps to the corner supply, and the bench reads the rows one at a time: the bit
* lines are charged to VDD and left, a word line opens for 6 ns, and
* benches/powerup.tcl, which runs this deck, takes V(BL) - V(BLB) as the word
* line closes and adds a record of every storage node by name.
* The hold is 85 % of the supply below 0 C and 55 % above. At -40 C the last clean cell
* resolved at 1.30 V of 1.62 V, at 27 C by 0.79 V of 1.8 V and at 125 C by 0.51 V of
* 1.98 V, so one fraction for all would spend the cold corner's ramp on the warm ones.
.param supply = {vdd}
.param fraction = 0.85
.param hold = {fraction * vdd}
.param ramp = {10u * fraction}
.param settle = {ramp + 200n}
xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 VDD VSS puf_tile8
vss VSS 0 0
vsupply VDD 0 pwl(0 0 {ramp} {hold} {ramp + 100n} {hold} {ramp + 200n} {supply})
* Charge the bit lines through switches: on through the ramp and before each read.
* Read row r from settle + 20 ns r: charge for 8 ns, open WL[r] from 10 to 16 ns. The
* bit lines carry eight cells and no load, so the open cell pulls one to VSS in 2 ns.
.model charge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13
vcharge charge 0 pwl(0 1 {settle + 8n} 1 {settle + 9n} 0 {settle + 19n} 0 {settle + 20n} 1 {settle + 28n} 1 {settle + 29n} 0 {settle + 39n} 0 {settle + 40n} 1 {settle + 48n} 1 {settle + 49n} 0 {settle + 59n} 0 {settle + 60n} 1 {settle + 68n} 1 {settle + 69n} 0 {settle + 79n} 0 {settle + 80n} 1 {settle + 88n} 1 {settle + 89n} 0 {settle + 99n} 0 {settle + 100n} 1 {settle + 108n} 1 {settle + 109n} 0 {settle + 119n} 0 {settle + 120n} 1 {settle + 128n} 1 {settle + 129n} 0 {settle + 139n} 0 {settle + 140n} 1 {settle + 148n} 1 {settle + 149n} 0 {settle + 159n} 0 {settle + 160n} 1)
scharge_bl0 bl0 VDD charge 0 charge_switch
scharge_blb0 blb0 VDD charge 0 charge_switch
scharge_bl1 bl1 VDD charge 0 charge_switch
scharge_blb1 blb1 VDD charge 0 charge_switch
scharge_bl2 bl2 VDD charge 0 charge_switch
scharge_blb2 blb2 VDD charge 0 charge_switch
scharge_bl3 bl3 VDD charge 0 charge_switch
scharge_blb3 blb3 VDD charge 0 charge_switch
scharge_bl4 bl4 VDD charge 0 charge_switch
scharge_blb4 blb4 VDD charge 0 charge_switch
scharge_bl5 bl5 VDD charge 0 charge_switch
scharge_blb5 blb5 VDD charge 0 charge_switch
scharge_bl6 bl6 VDD charge 0 charge_switch
scharge_blb6 blb6 VDD charge 0 charge_switch
scharge_bl7 bl7 VDD charge 0 charge_switch
scharge_blb7 blb7 VDD charge 0 charge_switch
vwl0 wl0 0 pwl(0 0 {settle + 10n} 0 {settle + 11n} {supply} {settle + 16n} {supply} {settle + 17n} 0)
vwl1 wl1 0 pwl(0 0 {settle + 30n} 0 {settle + 31n} {supply} {settle + 36n} {supply} {settle + 37n} 0)
vwl2 wl2 0 pwl(0 0 {settle + 50n} 0 {settle + 51n} {supply} {settle + 56n} {supply} {settle + 57n} 0)
vwl3 wl3 0 pwl(0 0 {settle + 70n} 0 {settle + 71n} {supply} {settle + 76n} {supply} {settle + 77n} 0)
vwl4 wl4 0 pwl(0 0 {settle + 90n} 0 {settle + 91n} {supply} {settle + 96n} {supply} {settle + 97n} 0)
vwl5 wl5 0 pwl(0 0 {settle + 110n} 0 {settle + 111n} {supply} {settle + 116n} {supply} {settle + 117n} 0)
vwl6 wl6 0 pwl(0 0 {settle + 130n} 0 {settle + 131n} {supply} {settle + 136n} {supply} {settle + 137n} 0)
vwl7 wl7 0 pwl(0 0 {settle + 150n} 0 {settle + 151n} {supply} {settle + 156n} {supply} {settle + 157n} 0)

* Step across each cell's snap by its monitor. benches/powerup.tcl puts a monitor on
* every cell and writes the option and tran lines of moot::step in place of these two.
* The monitors stay on through the hold, by which every cell has resolved, and leave the
* reads alone.
vmonitor_gate monitor_gate 0 pwl(0 1 {ramp + 100n} 1 {ramp + 150n} 0)
.option method=gear

.csparam stop_time = {settle + 160n}

.control
set wr_singlescale

* Hold lower above 0 C.
if $temp > 0
  alterparam fraction = 0.55
  reset
end

set stop = "$&stop_time"
tran 1n $stop 0 10n
wrdata reads.txt v(VDD) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.endc
.end
