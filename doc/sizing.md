# First sizes of the bitcells

You find here how the six devices of `puf_cell` were sized by hand on each kit, before the sizing step of the plan exists. That step will replace these sizes and rewrite `sizes/sky130.tcl` and `sizes/sg13g2.tcl`.

The square-law figures below are those of `bin/moot kit` at tt and 27 C, whose method `doc/model.md` gives. Vth is the magnitude of the extrapolated threshold, beta and lambda belong to the saturation current beta / 2 (Vgs - Vth)^2 (1 + lambda Vds), and Ioff is the current at zero gate drive with the typical supply across the device.

## SKY130

| Device | Model | W (um) | L (um) |
|---|---|---|---|
| pull-up, two | `sky130_fd_pr__pfet_01v8` | 0.42 | 0.15 |
| pull-down, two | `sky130_fd_pr__nfet_01v8` | 0.42 | 0.15 |
| access, two | `sky130_fd_pr__nfet_01v8` | 0.42 | 0.30 |

All six devices have the kit's smallest 1.8 V width. Small devices give the largest mismatch, which is what a fingerprint cell wants, and the least area. One diffusion width for all six keeps each n strip straight, so that pull-down and access device share it. The cell ratio comes from the access device's length instead of its width.

| Device | Vth (V) | beta (uA/V2) | lambda (1/V) | Ioff (pA) |
|---|---|---|---|---|
| pull-down | 0.653 | 242 | 0.78 | 1.84 |
| access | 0.585 | 223 | 0.22 | 2.03 |
| pull-up | 0.637 | 68.2 | 0.66 | 16.3 |

### Read stability

The cell ratio is (W/L) of the pull-down over (W/L) of the access device, 2.8 / 1.4 = 2.

Reading a zero, the access device is saturated and the pull-down is linear. At 1.62 V the node that holds the zero rises to the read level V where

    beta_access / 2 (VDD - V - Vth_access)^2 (1 + lambda_access (VDD - V)) = beta_pulldown / 2 (2 (VDD - Vth_pulldown) V - V^2)

which gives V = 0.35 V. The model puts the inverter's trip point at 0.77 V at this supply, so the read level stays 0.42 V below it. A cell ratio of 1, with an access device equal to the pull-down, would raise the read level to 0.40 V by the same equation. The longer access device costs 0.15 um of cell width and buys that margin back, which the read SNM needs because mismatch of devices this small takes much of it. The square law leaves out the access device's body effect, which weakens it further.

### Hold stability

In hold only the two inverters matter. Each switches near the middle of the 1.62 V supply and has a gain far above one between its critical points, so each eye of the butterfly is nearly a square of about 0.4 VDD. The model's hold SNM is 694 mV at 1.62 V. The ngspice figures per corner and over mismatch are in the README, from the butterfly bench.

### Hold leakage

A cell that stores a one has three devices off with the full supply across them: the pull-down on the Q side, the pull-up on the QB side and the access device on the QB side, whose bit line stays at VDD. Their sum at tt and 27 C is 1.84 + 16.3 + 2.03 = 20.2 pA, against the specification's 100 pA. The leakage bench gives 23.8 pA on the schematic (`signoff sim signoff/puf_sky130.toml leakage --corner tt --schematic`); the rest is gate and junction leakage, which the sum leaves out.

### Area

The n strip holds three contacts and two gates in a row, 1.26 um long with its end enclosures. Twice the strip plus the spacing that keeps a neighbour's diffusion clear sets the width at 2.54 um, rounded up to 2.56 um, eight sites of the 0.32 um row site. The height is the n well band of 0.84 um, the 0.34 um from well to n diffusion and the 0.42 um strip on each side, plus the ground rails, 2.73 um in all. The cell outline is 6.99 um2 against the specification's 8 um2.

## SG13G2

| Device | Model | W (um) | L (um) |
|---|---|---|---|
| pull-up, two | `sg13_lv_pmos` | 0.30 | 0.13 |
| pull-down, two | `sg13_lv_nmos` | 0.30 | 0.13 |
| access, two | `sg13_lv_nmos` | 0.30 | 0.13 |

The width is the narrowest diffusion that encloses a contact without widening round it: a 0.16 um contact with 0.07 um of diffusion on each side. All six devices take it and the kit's shortest length, for the same reasons as on SKY130: most mismatch, least area and straight strips.

| Device | Vth (V) | beta (uA/V2) | lambda (1/V) | Ioff (pA) |
|---|---|---|---|---|
| pull-down and access | 0.452 | 270 | 0.77 | 5.68 |
| pull-up | 0.425 | 134 | 0.77 | 14.7 |

### Read stability

Here the access device is as long as the pull-down. A longer access device does not set a cell ratio on this kit, because its threshold falls with length: at 0.26 um the fit gave a threshold of 0.32 V, and the access current at half the supply dropped by only 15 %. A first schematic with 0.26 um access devices gave read SNMs of 187 mV at tt and 156 mV at fs_hot, 125 C, against 207 mV and 155 mV with 0.13 um, at 1.08 V and without mismatch (`signoff sim ... butterfly --schematic --samples 0` on a scratch configuration outside the project, holding the butterfly bench alone).

With equal devices, reading a zero at 1.08 V, the equation of the SKY130 section gives a read level of 0.24 V, against a trip point of 0.54 V from the model. 20 mismatch samples at each corner, at 1.08 and 1.32 V and at -40 and 125 C, on the same scratch configuration, gave a least read SNM of 126 mV at fs_hot, 125 C and 1.08 V, against the specification's 80 mV.

### Hold stability and leakage

The model's hold SNM is 475 mV at 1.08 V and tt. The same 20-sample runs gave a least hold SNM of 380 mV at ff_hot, 125 C and 1.08 V, against the specification's 150 mV. The off currents of a cell storing a one sum to 5.68 + 14.7 + 5.68 = 26.0 pA at tt and 27 C, against the specification's 100 pA, before gate and junction leakage.

### Area

The layout of a later step must fit 5 um2. Its floor plan comes with the layout.
