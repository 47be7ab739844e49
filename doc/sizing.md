# First sizes of the SKY130 bitcell

You find here how the six devices of `puf_cell` were sized by hand before the sizing tool exists. The sizing step of the plan will replace these sizes and rewrite `sizes/sky130.tcl`.

## Sizes

| Device | Model | W (um) | L (um) |
|---|---|---|---|
| pull-up, two | `sky130_fd_pr__pfet_01v8` | 0.42 | 0.15 |
| pull-down, two | `sky130_fd_pr__nfet_01v8` | 0.42 | 0.15 |
| access, two | `sky130_fd_pr__nfet_01v8` | 0.42 | 0.30 |

All six devices have the kit's smallest 1.8 V width. Small devices give the largest mismatch, which is what a fingerprint cell wants, and the least area. One diffusion width for all six keeps each n strip straight, so that pull-down and access device share it. The cell ratio comes from the access device's length instead of its width.

## Square-law inputs

The hand analysis uses these square-law figures, read off a DC sweep of each device in saturation at tt and 27 C (`tclsh doc/sizing_fit.tcl`). Vth is the sqrt(ID) intercept at its steepest slope, and Ioff is the current at zero gate drive with 1.8 V across the device.

| Device | Vth (V) | beta (uA/V2) | Ioff (pA) |
|---|---|---|---|
| pull-down | 0.629 | 506 | 1.85 |
| access | 0.573 | 290 | 2.04 |
| pull-up | 0.615 | 131 | 16.3 |

## Read stability

The cell ratio is (W/L) of the pull-down over (W/L) of the access device, 2.8 / 1.4 = 2.

Reading a zero, the access device is saturated and the pull-down is linear. At 1.62 V the node that holds the zero rises to V where

    beta_access / 2 (VDD - V - Vth_access)^2 = beta_pulldown ((VDD - Vth_pulldown) V - V^2 / 2)

which gives V = 0.22 V. The inverter's trip point, where both its devices are saturated, is

    V_M = (VDD - Vth_pullup + Vth_pulldown sqrt(beta_n / beta_p)) / (1 + sqrt(beta_n / beta_p)) = 0.76 V

so the read level stays 0.54 V below the trip point. A cell ratio of 1, with an access device of L = 0.15 um, would raise the read level to 0.29 V by the same equation. The longer access device costs 0.15 um of cell width and buys that margin back, which the read SNM needs because mismatch of devices this small takes much of it.

## Hold stability

In hold only the two inverters matter. Each switches at 0.76 V, near the middle of the 1.62 V supply, and has a gain far above one between its critical points, so each eye of the butterfly is nearly a square of about 0.4 VDD. The ngspice figures per corner and over mismatch are in the README, from the butterfly bench.

## Hold leakage

A cell that stores a one has three devices off with the full supply across them: the pull-down on the Q side, the pull-up on the QB side and the access device on the QB side, whose bit line stays at VDD. Their sum at tt and 27 C is 1.85 + 16.3 + 2.04 = 20.2 pA, against the specification's 100 pA. The leakage bench gives 23.8 pA on the schematic (`signoff sim signoff/puf_sky130.toml leakage --corner tt --schematic`); the rest is gate and junction leakage, which the sum leaves out.

## Area

The n strip holds three contacts and two gates in a row, 1.26 um long with its end enclosures. Twice the strip plus the spacing that keeps a neighbour's diffusion clear sets the width at 2.54 um, rounded up to 2.56 um, eight sites of the 0.32 um row site. The height is the n well band of 0.84 um, the 0.34 um from well to n diffusion and the 0.42 um strip on each side, plus the ground rails, 2.73 um in all. The cell outline is 6.99 um2 against the specification's 8 um2.
