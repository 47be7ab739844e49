# Storage-node noise

The noisy power-up benches give every storage node a thermal noise source. `moot noise` sizes those sources for one corner from `.noise` runs of the cell's own inverters, at the supplies where the cell decides its state. This guide covers the command, its method and the checks that hold it.

## Running it

    bin/moot noise --kit sky130 --corner tt
    make noise                    # tt, ss_cold and ff_hot on both kits

| Option | Default | Use |
|---|---|---|
| `--kit NAME` | required | the kit |
| `--corner NAME` | required | a corner of the kit's locked limits |
| `--sizes FILE` | `sizes/KIT.tcl` | device sizes, checked against the netlist |
| `--netlist FILE` | `build/KIT/netlist/puf_cell.spice` | the schematic netlist |
| `--offset V` | 0.005 | planted gate offset of the noiseless power-up |
| `--output FOLDER` | `build/noise/KIT/CORNER` | where the results go |

| File | Holds |
|---|---|
| `envelope.csv` | vdd_v, density_a2_hz and rms_a at each grid supply |
| `noise.spice` | the subcircuit `puf_noise Q QB VDD VSS`, to place once a cell |
| `window.tcl` | the decision and resolve supplies, the step NT and the node bandwidth |
| `powerup/`, `noise/` | the ngspice run folders |

A bench connects `puf_noise` to a cell's storage nodes and to its supply, for example `xnoise_3_5 xdut.x3_5.q xdut.x3_5.qb VDD VSS puf_noise`. Each instance draws its own noise.

## Method

1. A noiseless single-cell power-up at the corner, with the offset in series with the Q-side pull-down's gate, ramps VDD from 0 at the slope of 10 us for the corner supply. The decision supply is where |V(Q) - V(QB)| first exceeds 4 UT, the resolve supply where it first exceeds 90 % of the supply from the decision on.
2. The grid runs every 50 mV from 0.1 V below the decision supply to 0.1 V above the resolve supply, and adds the corner supply. It goes on down in the same steps to 50 mV, because the noise that chooses the state is put on far below the decision supply (`doc/skew.md`).
3. At each grid supply a copy of the cell with Q tied to QB settles at the trip point. Each inverter is then held there by a DC source on its input, and `.noise` refers the noise at its output to a current source on that node, from 1 Hz to 10 GHz. S is the least of that density up to 50 MHz, the white floor. The devices' flicker noise rises below it.
4. NT is the largest step that keeps the noise band 1 / (2 NT) ten times above the output node's bandwidth at the decision supply, and at most 10 ns.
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

## Checks

`tests/noise.test` and `tests/powerup.test` hold the sizing. The figures below are those they printed in the run of `make test` for this change.

| Check | Case | Figure |
|---|---|---|
| kT/C | a 1 MOhm resistor's noise, 4 kT / R, sized at NT = 1 ns into 10 fF, must give sqrt(kT / C) within 20 %. A two-sided density would read 41 % high or 29 % low | 0.637 mV against 0.644 mV |
| trip point | at each decision supply, inverter 1 held at its trip point with `noise.spice` on its output, transient rms against the rms that `.noise` integrates over the transient's band, within 20 %. The transient lasts 500 time constants of the node | ratios 0.92 to 0.98 at tt and ss_cold on both kits, and 0.99 and 1.00 at ff_hot in `make noise-check`, outside CI |
| unbound source | the same with the source on another node must fail | fails |
| envelope | between grid points a decade apart in S the B source must give the log-interpolated rms within 5 %, where interpolating the rms would be 17 % high. Four decades apart the rms interpolation is five times too high | 1.261e-10 A against 1.257e-10 A by hand |
| ramp start | each of repeated power-ups, a fresh tran after reset from VDD = 0, starts below 0.1 mV. A planted 0.11 mV on Q fails and 0.09 mV passes | passes, fails and passes as required |

A held cell in a stored state is no test of the sizing. Its on device conducts far more than at the trip point, so its node shows a fraction of sqrt(kT / C) even with right sources (finding 10).
