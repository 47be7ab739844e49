# Storage-node noise

The noisy power-up benches give every storage node a thermal noise source. `moot noise` sizes those sources for one corner from `.noise` runs of the cell's own inverters, at the supplies where the cell decides its state. This guide covers the command, its method and the checks that hold it.

## Running it

    bin/moot noise --kit sky130 --corner tt
    bin/moot noise --kit sky130 --corner tt --ramp 100e-6    # the trend's 100 us ramp
    make noise                    # tt, ss_cold and ff_hot on both kits, and tt at 100 us

| Option | Default | Use |
|---|---|---|
| `--kit NAME` | required | the kit |
| `--corner NAME` | required | a corner of the kit's locked limits |
| `--sizes FILE` | `sizes/KIT.tcl` | device sizes, checked against the netlist |
| `--netlist FILE` | `build/KIT/netlist/puf_cell.spice` | the schematic netlist |
| `--offset V` | 0.005 | planted gate offset of the noiseless power-up |
| `--ramp S` | 10e-6 | ramp time for the corner supply, a whole number of microseconds |
| `--output FOLDER` | `build/noise/KIT/CORNER`, or `build/noise/KIT/CORNER_NUs` at another ramp, such as `tt_100us` | where the results go |

| File | Holds |
|---|---|
| `envelope.csv` | vdd_v, density_a2_hz and rms_a at each grid supply |
| `noise.spice` | the subcircuit `puf_noise Q QB VDD VSS`, to place once a cell |
| `window.tcl` | the ramp, the decision and resolve supplies, the step NT, the node bandwidth and the grid supply it was read at |
| `powerup/`, `noise/` | the ngspice run folders |

A bench connects `puf_noise` to a cell's storage nodes and to its supply, for example `xnoise_3_5 xdut.x3_5.q xdut.x3_5.qb VDD VSS puf_noise`. Each instance draws its own noise.

## Method

1. A noiseless single-cell power-up at the corner, with the offset in series with the Q-side pull-down's gate, ramps VDD from 0 at the slope of 10 us for the corner supply. The decision supply is where |V(Q) - V(QB)| first exceeds 4 UT, the resolve supply where it first exceeds 90 % of the supply from the decision on.
2. The grid runs every 50 mV from 0.1 V below the decision supply to 0.1 V above the resolve supply, and adds the corner supply. It goes on down in the same steps to 50 mV, because the noise that chooses the state is put on far below the decision supply (`doc/skew.md`).
3. At each grid supply a copy of the cell with Q tied to QB settles at the trip point. Each inverter is then held there by a DC source on its input, and `.noise` refers the noise at its output to a current source on that node, from 1 Hz to 10 GHz. S is the least of that density up to 50 MHz, the white floor. The devices' flicker noise rises below it.
4. NT is the largest step that keeps the noise band 1 / (2 NT) ten times above the output node's bandwidth at the decision supply, and at most 10 ns at the 10 us ramp. The cap scales with the ramp (The trend's 100 us ramp, below).
5. Each source is a unit white source, a Gaussian draw of 1 V rms held for NT, which a B source multiplies by sqrt(S(VDD) / (2 NT)). S(VDD) interpolates ln S between grid points. Below the grid, under 50 mV, S holds its first value, since the held inverter's density levels off there, and above the grid S holds its last value.

Both inverters are sized, and each grid supply takes the larger of their densities. For the symmetric cell they are equal.

The unit source is ngspice's `trrandom`, not the `trnoise` of the plan. `trnoise` draws anew in every run whatever `.option seed` says, so no run of it repeats, while `trrandom` follows the seed. Both have a one-sided density of 2 NT at low frequencies for 1 V rms. `trrandom` gives the same draws again after `reset`, so a bench that repeats power-ups in one run must give each power-up sources of its own.

The power-up decks integrate with gear and step across each cell's snap as `doc/step.md` describes. With ngspice's default trapezoidal rule, the SG13G2 cell at ss_cold with a +5 mV offset jumped from Q ahead to the other state in one step while resolving. That was the first sign of a step too long for the snap (design review, finding 13), which `tests/powerup.test` now plants on both kits. The noiseless power-up of the window fails when one of its steps grows the cell's difference by more than half its local e-folding time.

## Results

From `make noise`, on the schematic netlists.

| Kit | Corner | Decision (V) | Resolve (V) | NT (ns) | S at the decision (A2/Hz) | rms at the decision (pA) | S at the corner supply (A2/Hz) |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | 0.645 | 0.659 | 10 | 3.83e-28 | 139 | 8.34e-24 |
| SKY130 | ss_cold | 1.102 | 1.115 | 10 | 3.18e-28 | 126 | 9.23e-26 |
| SKY130 | ff_hot | 0.331 | 0.359 | 9.49 | 3.71e-27 | 442 | 2.55e-23 |
| SG13G2 | tt | 0.352 | 0.362 | 10 | 2.49e-28 | 112 | 2.12e-24 |
| SG13G2 | ss_cold | 0.708 | 0.713 | 10 | 2.09e-28 | 102 | 1.41e-25 |
| SG13G2 | ff_hot | 0.151 | 0.151 | 8.54 | 5.62e-27 | 574 | 1.06e-23 |

The density at the corner supply is 290 to 22 000 times the density at the decision, which is finding 1 of the plan's review. Sized there, the sources would inject 17 to 150 times the physical noise. On SG13G2 at ff_hot 4 UT is 137 mV, so the cell has resolved by the time it decides.

The decision supplies lie above those of the plan's review (about 0.53 V at tt and 0.84 V at ss_cold on SKY130), which used another way to plant the offset. What counts is that each corner's grid follows its own window.

## The trend's 100 us ramp

The `ramp_trend` bench powers the tile up twice at a 1 us ramp and twice at a 100 us ramp. Its 1 us power-ups take the corner's sources above. Its 100 us power-ups take sources that `moot noise --ramp 100e-6` sizes by the same method at that ramp, into `build/noise/KIT/tt_100us`, and `make noise` builds them on both kits.

The method changes in two places. The noiseless power-up that gives the decision supply ramps at 100 us, and the cap on NT is 10 ns for each 10 us of ramp, 100 ns here. The figures below come from `make noise` on the schematic netlists.

| Kit | Decision (V) | Resolve (V) | Bandwidth at the decision (Hz) | Band rule alone | NT | S at the decision (A2/Hz) | rms at the decision (pA) |
|---|---|---|---|---|---|---|---|
| SKY130 | 0.456 | 0.470 | 14 900 | 3.35 us | 100 ns | 4.49e-29 | 15.0 |
| SG13G2 | 0.201 | 0.210 | 21 600 | 2.31 us | 100 ns | 3.53e-29 | 13.3 |

The cap still applies, scaled, because the band rule reads the held inverter's node, which does not see the cross-coupled pair regenerate. At the 100 us ramp the cell's regeneration time constant is 269 ns on SKY130 and 733 ns on SG13G2, and its shortest e-folding time below 100 mV of difference is 616 ns and 822 ns (`doc/step.md`). At the band rule alone NT would be 12 and 3 times the time constant, so each draw would be held across most of a snap. The largest step follows NT, because the breakpoints come every NT whatever the largest step, and below 50 mV of difference the monitors leave the steps to the largest step. The 10 ns of R2.1a was set at the 10 us ramp, where it is 0.14 and 0.12 of the e-folding time below 100 mV at tt (74 ns and 85.9 ns). At 100 us, 100 ns is 0.16 and 0.12 of it, the same share.

The bench runs each ramp as a deck of its own, one after the other in the same run folder, so that the 1 us sources put no breakpoints into the 100 us power-ups and neither set adds its unit sources to the other's matrix. Both decks include the sample's header and draw the same mismatch. On SKY130 sample 2 both 100 us power-ups of their own deck took the same 64 states as those of the old deck, which held all four power-ups. On SG13G2 sample 1 the first took the same 64 and the second differed in 3, as two noisy power-ups of one tile do. SKY130's sample 1 differs from its sample 2 in 35 of 64. The 100 us power-ups step at most 100 ns and the 1 us ones at most 10 ns.

At NT = 10 ns the breakpoints held every step of the 100 us power-ups. ngspice starts again from a short step after each breakpoint, so each NT took 4.4 to 5.1 time points and no step reached the largest step of 10 ns. At NT = 100 ns each NT takes 4.6 to 5.7 time points, again with no step at the largest.

| Kit | Sample | NT | Stop of the 100 us power-ups (us) | Breakpoints | Time points | 1 us power-ups (s) | 100 us power-ups (s) | Whole trend, CPU (s) | FHD at 1 us and 100 us | Step growth |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | 2 | 10 ns | 29.52, 29.55 | 2952, 2954 | 13 015, 13 373 | 24.7 | 146.2 | 177.1 | 0 % and 0 % | 0.156 |
| SKY130 | 2 | 100 ns | 29.53, 29.58 | 295, 295 | 1356, 1465 | 19.5 | 22.9 | 43.3 | 1.56 % and 0 % | 0.176 |
| SG13G2 | 1 | 10 ns | 21.60, 21.04 | 2159, 2103 | 9511, 10 746 | 28.6 | 188.5 | 222.7 | 9.38 % and 4.69 % | 0.118 |
| SG13G2 | 1 | 100 ns | 21.60, 22.06 | 216, 220 | 991, 1251 | 28.4 | 21.5 | 50.7 | 12.5 % and 6.25 % | 0.134 |

The inputs are the extracted tiles, headers and netlists of `signoff sim signoff/puf_sky130.toml ramp_trend --corner tt --samples 2 -j 1` and of the same on `signoff/puf_sg13g2.toml`. Both benches, the one before this sizing and this one, ran by hand on those inputs, each ngspice on one thread pinned to a core of its own while the machine carried a load of about 2 of its 8 cores, timed by `/usr/bin/time`. The seconds of each ramp are wall seconds between the run's files. The 1 us power-ups now cost as much as the 100 us ones, and a trend sample about a quarter of what it did. The FHD of two power-ups does not measure the change, since the draws differ from the old deck's.

These checks hold the longer NT.

| Check | Case | Figure |
|---|---|---|
| trip point | the trip-point check below at the 100 us decision supply and NT, within 20 % (`tests/noise.test` case noise-4.4) | ratios 0.975 on SKY130 and 0.944 on SG13G2 |
| halving | the two 100 us power-ups of the schematic tile of seed 1 at tt, with half the largest step and an eighth of trtol at the same NT, keep every state (`tests/tile.test` cases tile-6.4) | 0 of 64 cells change in each power-up on both kits |
| halving, extracted | both decks of the trend on the extracted tiles of the samples above, run again by hand at half the largest step and an eighth of trtol | 0 of 64 cells change in each of the four power-ups on both kits |
| step growth | the `trend_step` row of every trend power-up in the signoff run | at most 0.5 |

NT stays as the steps halve, so both runs draw the same noise, and their storage nodes agree within 0.4 mV a third of the way into each 100 us power-up and within 2.3 mV into each 1 us one.

## Checks

`tests/noise.test` and `tests/powerup.test` hold the sizing. The figures below are those they printed in the run of `make test` for this change.

| Check | Case | Figure |
|---|---|---|
| kT/C | a 1 MOhm resistor's noise, 4 kT / R, sized at NT = 1 ns into 10 fF, must give sqrt(kT / C) within 20 %. A two-sided density would read 41 % high or 29 % low | 0.637 mV against 0.644 mV |
| trip point | at each decision supply, inverter 1 held at its trip point with `noise.spice` on its output, transient rms against the rms that `.noise` integrates over the transient's band, within 20 %. The transient lasts 500 time constants of the node | ratios 0.92 to 1.00 at tt, ss_cold and ff_hot on both kits |
| unbound source | the same with the source on another node must fail | fails |
| envelope | between grid points a decade apart in S the B source must give the log-interpolated rms within 5 %, where interpolating the rms would be 17 % high. Four decades apart the rms interpolation is five times too high | 1.261e-10 A against 1.257e-10 A by hand |
| ramp start | each of repeated power-ups, a fresh tran after reset from VDD = 0, starts below 0.1 mV. A planted 0.11 mV on Q fails and 0.09 mV passes | passes, fails and passes as required |

A held cell in a stored state is no test of the sizing. Its on device conducts far more than at the trip point, so its node shows a fraction of sqrt(kT / C) even with right sources (finding 10).
