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
| `noise.spice` | the subcircuit `puf_noise Q QB VDD VSS UQ UQB`, to place once a cell |
| `window.tcl` | the ramp, the decision and resolve supplies, the step NT, the node bandwidth and the grid supply it was read at |
| `powerup/`, `noise/` | the ngspice run folders |

A bench connects `puf_noise` to a cell's storage nodes, to its supply and to two unit noise nodes of that cell's own, for example `xnoise_3_5 xdut.x3_5_q xdut.x3_5_qb VDD VSS unit_q3_5 unit_qb3_5 puf_noise`, and writes the unit noise with `moot::noise::unit_sources`, which draws a table for each unit node from the bench's seed.

## Method

1. A noiseless single-cell power-up at the corner, with the offset in series with the Q-side pull-down's gate, ramps VDD from 0 at the slope of 10 us for the corner supply. The decision supply is where |V(Q) - V(QB)| first exceeds 4 UT, the resolve supply where it first exceeds 90 % of the supply from the decision on.
2. The grid runs every 50 mV from 0.1 V below the decision supply to 0.1 V above the resolve supply, and adds the corner supply. It goes on down in the same steps to 50 mV, because the noise that chooses the state is put on far below the decision supply (`doc/skew.md`).
3. At each grid supply a copy of the cell with Q tied to QB settles at the trip point. Each inverter is then held there by a DC source on its input, and `.noise` refers the noise at its output to a current source on that node, from 1 Hz to 10 GHz. S is the least of that density up to 50 MHz, the white floor. The devices' flicker noise rises below it.
4. NT is the largest step that keeps the noise band 1 / (2 NT) ten times above the output node's bandwidth at the decision supply, and at most 10 ns at the 10 us ramp. The cap scales with the ramp (The trend's 100 us ramp, below).
5. Each source is a B source that multiplies a unit white noise, Gaussian draws of 1 V rms every NT, by sqrt(S(VDD) / (2 NT)). S(VDD) interpolates ln S between grid points. Below the grid, under 50 mV, S holds its first value, since the held inverter's density levels off there, and above the grid S holds its last value.

Both inverters are sized, and each grid supply takes the larger of their densities. For the symmetric cell they are equal.

The unit noise is a table of Gaussian draws that Tcl takes from the bench's seed and a B source interpolates linearly, filtered onto its node by a low-pass of a quarter of NT. Between draws a linear interpolation keeps the one-sided density of 2 NT at low frequencies that a draw held for NT has, for 1 V rms, and the low-pass corner lies 1.3 times above the noise band 1 / (2 NT), so the node, which the band rule keeps ten times below that band, sees the same density. The plan's `trnoise` draws anew in every run whatever `.option seed` says, so no run of it repeats. ngspice's `trrandom`, which the benches took first because it follows the seed, sets a breakpoint at every draw, and ngspice restarts each step after a breakpoint at a tenth of the spacing, about 4.5 time points a draw on the tile (`doc/step.md`, Noisy power-ups). A table sets none. A bench that repeats power-ups in one run gives each power-up a segment of its own in each table.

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

The cap still applies, scaled, because the band rule reads the held inverter's node, which does not see the cross-coupled pair regenerate. At the 100 us ramp the cell's regeneration time constant is 269 ns on SKY130 and 733 ns on SG13G2, and its shortest e-folding time below 100 mV of difference is 616 ns and 822 ns (`doc/step.md`). At the band rule alone NT would be 12 and 3 times the time constant, so each draw would last across most of a snap. The 10 ns of R2.1a was set at the 10 us ramp, where it is 0.14 and 0.12 of the e-folding time below 100 mV at tt (74 ns and 85.9 ns). At 100 us, 100 ns is 0.16 and 0.12 of it, the same share.

The bench runs each ramp as a deck of its own, one after the other in the same run folder. Both decks include the sample's header and draw the same mismatch. The 100 us power-ups run at half the step scale of `moot::step`, a largest step of 25 ns and trtol 1/64, because at the full scale one cell of the SG13G2 schematic tile took another state than at a half and at a quarter (`doc/step.md`).

With `trrandom` at NT = 10 ns the breakpoints held every step of the 100 us power-ups: each NT took 4.4 to 5.1 time points and no step reached the largest step, 13 015 to 14 486 points a power-up on SKY130 and 9511 to 10 746 on SG13G2, stopping at 29.5 to 31.8 us and 19.3 to 22.1 us. A trend sample on one thread then took 177 s on SKY130 and 223 s on SG13G2 (`signoff sim ... ramp_trend --corner tt --samples 2 -j 1` on the tree before this sizing, by hand, on a core of its own with two of eight cores loaded). With NT = 100 ns and `trrandom` it took 43 s and 51 s in the same runs. The trend of this release, on the tables, took 264 s and 225 s for both samples of `signoff sim ... ramp_trend --samples 2 -j 2` with six of the eight cores loaded, against 524 s and 483 s for the trend of the tree before this change in its signoff runs, -j 3 each, with the machine about as loaded.

These checks hold the longer NT.

| Check | Case | Figure |
|---|---|---|
| trip point | the trip-point check below at the 100 us decision supply and NT, within 20 % (`tests/noise.test` case noise-4.6) | ratios 0.960 on SKY130 and 0.925 on SG13G2 |
| halving | the two 100 us power-ups of the schematic tile of seed 1 at tt, at the bench's step scale of 0.5 and at 0.25, with the same tables, keep every state (`tests/tile.test` cases tile-6.4) | 0 of 64 cells change in each power-up on both kits |
| step growth | the `trend_step` row of every trend power-up in the signoff run | at most 0.5 |

## Checks

`tests/noise.test` and `tests/powerup.test` hold the sizing. The figures below are those they printed in the run of `make test` for this change.

| Check | Case | Figure |
|---|---|---|
| kT/C | a 1 MOhm resistor's noise, 4 kT / R, sized at NT = 1 ns into 10 fF, must give sqrt(kT / C) within 20 %. A two-sided density would read 41 % high or 29 % low | 0.618 mV against 0.644 mV |
| trip point | at each decision supply, inverter 1 held at its trip point with `noise.spice` on its output, transient rms against the rms that `.noise` integrates over the transient's band, within 20 %. The transient lasts 500 time constants of the node | ratios 0.90 to 0.97 at tt and ss_cold on both kits (case noise-4.1), and at ff_hot 0.93 and 0.92 in `make noise-check` (case noise-4.4), outside CI. With `trrandom` they were 0.92 to 1.00 |
| unbound source | the same with the source on another node must fail | fails |
| envelope | between grid points a decade apart in S the B source must scale its unit noise by the log-interpolated rms within 1 %, where interpolating the rms would be 17 % high. Four decades apart the rms interpolation is five times too high | 1.257e-10 A against 1.257e-10 A by hand |
| unit noise | the tables repeat for a seed and differ for another, start at 0 V, draw every step, have zero mean and unit variance within four sampling sigmas, keep the density at four times the table step by half the rms, and set no breakpoint (`tests/noise.test` cases noise-6.1 to noise-6.7) | 121 time points in 1 us of noise at NT = 10 ns |
| ramp start | each of repeated power-ups, a fresh tran after reset from VDD = 0, starts below 0.1 mV. A planted 0.11 mV on Q fails and 0.09 mV passes | passes, fails and passes as required |

A held cell in a stored state is no test of the sizing. Its on device conducts far more than at the trip point, so its node shows a fraction of sqrt(kT / C) even with right sources (finding 10).
