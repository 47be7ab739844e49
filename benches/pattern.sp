Tile write and read of a checkerboard and its inverse
* Each pattern is its own power-up, a fresh tran after reset: VDD rises from 0 in 1 us
* to the corner supply, then the bench writes the rows one at a time, each bit line
* driven to its bit through a switch while the row's word line opens, and reads them
* back as the power-up bench does. The parameter inverse picks the pattern: bit r,c is
* 1 where r + c is even, the other way for the inverse. The post script counts the bits
* read wrong. Only the tile's ports are touched.
.param supply = {vdd}
.param inverse = 0
.param write = 1200n
* The data sources of the bit lines give their times as numbers, since a B source's pwl
* takes no expressions: each is write + 60 ns r + 5 ns and + 55 ns.
.param read = {write + 480n}

xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 VDD VSS puf_tile8
vss VSS 0 0
vsupply VDD 0 pwl(0 0 1u {supply})

* Drive the bit lines with the data from write + 60 ns r + 10 ns to 50 ns, and open
* WL[r] from 20 to 40 ns. Charge them to VDD through the ramp and before each read,
* read row r from read + 20 ns r as the power-up bench does.
.model bit_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13
vdrive drive 0 pwl(0 0 {write + 10n} 0 {write + 11n} 1 {write + 49n} 1 {write + 50n} 0 {write + 70n} 0 {write + 71n} 1 {write + 109n} 1 {write + 110n} 0 {write + 130n} 0 {write + 131n} 1 {write + 169n} 1 {write + 170n} 0 {write + 190n} 0 {write + 191n} 1 {write + 229n} 1 {write + 230n} 0 {write + 250n} 0 {write + 251n} 1 {write + 289n} 1 {write + 290n} 0 {write + 310n} 0 {write + 311n} 1 {write + 349n} 1 {write + 350n} 0 {write + 370n} 0 {write + 371n} 1 {write + 409n} 1 {write + 410n} 0 {write + 430n} 0 {write + 431n} 1 {write + 469n} 1 {write + 470n} 0)
vcharge charge 0 pwl(0 1 {write} 1 {write + 1n} 0 {read} 0 {read + 1n} 1 {read + 8n} 1 {read + 9n} 0 {read + 19n} 0 {read + 20n} 1 {read + 28n} 1 {read + 29n} 0 {read + 39n} 0 {read + 40n} 1 {read + 48n} 1 {read + 49n} 0 {read + 59n} 0 {read + 60n} 1 {read + 68n} 1 {read + 69n} 0 {read + 79n} 0 {read + 80n} 1 {read + 88n} 1 {read + 89n} 0 {read + 99n} 0 {read + 100n} 1 {read + 108n} 1 {read + 109n} 0 {read + 119n} 0 {read + 120n} 1 {read + 128n} 1 {read + 129n} 0 {read + 139n} 0 {read + 140n} 1 {read + 148n} 1 {read + 149n} 0 {read + 159n} 0 {read + 160n} 1)
bdata_bl0 data_bl0 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_bl0 bl0 data_bl0 drive 0 bit_switch
scharge_bl0 bl0 VDD charge 0 bit_switch
bdata_blb0 data_blb0 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_blb0 blb0 data_blb0 drive 0 bit_switch
scharge_blb0 blb0 VDD charge 0 bit_switch
bdata_bl1 data_bl1 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_bl1 bl1 data_bl1 drive 0 bit_switch
scharge_bl1 bl1 VDD charge 0 bit_switch
bdata_blb1 data_blb1 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_blb1 blb1 data_blb1 drive 0 bit_switch
scharge_blb1 blb1 VDD charge 0 bit_switch
bdata_bl2 data_bl2 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_bl2 bl2 data_bl2 drive 0 bit_switch
scharge_bl2 bl2 VDD charge 0 bit_switch
bdata_blb2 data_blb2 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_blb2 blb2 data_blb2 drive 0 bit_switch
scharge_blb2 blb2 VDD charge 0 bit_switch
bdata_bl3 data_bl3 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_bl3 bl3 data_bl3 drive 0 bit_switch
scharge_bl3 bl3 VDD charge 0 bit_switch
bdata_blb3 data_blb3 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_blb3 blb3 data_blb3 drive 0 bit_switch
scharge_blb3 blb3 VDD charge 0 bit_switch
bdata_bl4 data_bl4 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_bl4 bl4 data_bl4 drive 0 bit_switch
scharge_bl4 bl4 VDD charge 0 bit_switch
bdata_blb4 data_blb4 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_blb4 blb4 data_blb4 drive 0 bit_switch
scharge_blb4 blb4 VDD charge 0 bit_switch
bdata_bl5 data_bl5 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_bl5 bl5 data_bl5 drive 0 bit_switch
scharge_bl5 bl5 VDD charge 0 bit_switch
bdata_blb5 data_blb5 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_blb5 blb5 data_blb5 drive 0 bit_switch
scharge_blb5 blb5 VDD charge 0 bit_switch
bdata_bl6 data_bl6 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_bl6 bl6 data_bl6 drive 0 bit_switch
scharge_bl6 bl6 VDD charge 0 bit_switch
bdata_blb6 data_blb6 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_blb6 blb6 data_blb6 drive 0 bit_switch
scharge_blb6 blb6 VDD charge 0 bit_switch
bdata_bl7 data_bl7 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0) : pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1))
sdrive_bl7 bl7 data_bl7 drive 0 bit_switch
scharge_bl7 bl7 VDD charge 0 bit_switch
bdata_blb7 data_blb7 0 v = supply * (inverse > 0.5 ? pwl(time, 0, 0, 1205n, 0, 1255n, 0, 1265n, 1, 1315n, 1, 1325n, 0, 1375n, 0, 1385n, 1, 1435n, 1, 1445n, 0, 1495n, 0, 1505n, 1, 1555n, 1, 1565n, 0, 1615n, 0, 1625n, 1, 1675n, 1) : pwl(time, 0, 0, 1205n, 1, 1255n, 1, 1265n, 0, 1315n, 0, 1325n, 1, 1375n, 1, 1385n, 0, 1435n, 0, 1445n, 1, 1495n, 1, 1505n, 0, 1555n, 0, 1565n, 1, 1615n, 1, 1625n, 0, 1675n, 0))
sdrive_blb7 blb7 data_blb7 drive 0 bit_switch
scharge_blb7 blb7 VDD charge 0 bit_switch
vwl0 wl0 0 pwl(0 0 {write + 20n} 0 {write + 21n} {supply} {write + 40n} {supply} {write + 41n} 0 {read + 10n} 0 {read + 11n} {supply} {read + 16n} {supply} {read + 17n} 0)
vwl1 wl1 0 pwl(0 0 {write + 80n} 0 {write + 81n} {supply} {write + 100n} {supply} {write + 101n} 0 {read + 30n} 0 {read + 31n} {supply} {read + 36n} {supply} {read + 37n} 0)
vwl2 wl2 0 pwl(0 0 {write + 140n} 0 {write + 141n} {supply} {write + 160n} {supply} {write + 161n} 0 {read + 50n} 0 {read + 51n} {supply} {read + 56n} {supply} {read + 57n} 0)
vwl3 wl3 0 pwl(0 0 {write + 200n} 0 {write + 201n} {supply} {write + 220n} {supply} {write + 221n} 0 {read + 70n} 0 {read + 71n} {supply} {read + 76n} {supply} {read + 77n} 0)
vwl4 wl4 0 pwl(0 0 {write + 260n} 0 {write + 261n} {supply} {write + 280n} {supply} {write + 281n} 0 {read + 90n} 0 {read + 91n} {supply} {read + 96n} {supply} {read + 97n} 0)
vwl5 wl5 0 pwl(0 0 {write + 320n} 0 {write + 321n} {supply} {write + 340n} {supply} {write + 341n} 0 {read + 110n} 0 {read + 111n} {supply} {read + 116n} {supply} {read + 117n} 0)
vwl6 wl6 0 pwl(0 0 {write + 380n} 0 {write + 381n} {supply} {write + 400n} {supply} {write + 401n} 0 {read + 130n} 0 {read + 131n} {supply} {read + 136n} {supply} {read + 137n} 0)
vwl7 wl7 0 pwl(0 0 {write + 440n} 0 {write + 441n} {supply} {write + 460n} {supply} {write + 461n} 0 {read + 150n} 0 {read + 151n} {supply} {read + 156n} {supply} {read + 157n} 0)

.option method=gear
.csparam stop_time = {read + 160n}

.control
set wr_singlescale
set stop = "$&stop_time"
tran 1n $stop 0 10n
wrdata reads_pattern.txt v(VDD) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
alterparam inverse = 1
reset
tran 1n $stop 0 10n
wrdata reads_inverse.txt v(VDD) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.endc
.end
