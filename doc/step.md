# Power-up time step

A power-up decides each cell's state when its cross-coupled pair snaps. If ngspice steps across the snap in one long step, an implicit integrator can land the cell in the other state (design review, finding 13). This guide tells you how the project's power-up decks step, how fast the cell regenerates, and how every decision is proved converged.

## How the decks step

Every deck that decides a state by regeneration uses `moot/step.tcl`:

| Setting | Value | Why |
|---|---|---|
| method | gear | the trapezoidal rule flipped a resolving cell in one step (R3.1) |
| largest step | 10 ns, and 25 ns for the trend's 100 us power-ups | the bench step limit of R2.1a, kept away from the snaps. At the 100 us ramp the noise step is 100 ns (`doc/noise.md`), and those power-ups run at half the step scale |
| monitor | a B source copying V(Q) - V(QB) onto a 20 pF capacitor of its own, on every cell | puts the cell's differential mode into ngspice's truncation estimate |
| trtol | 0.125 | holds the steps short as a snap begins |
| chgtol | 1 pC | the charge above which the estimate is relative |
| solver | KLU | about a sixth faster on the extracted tile at ss_cold |

The monitor loads no node of the circuit. Its capacitor holds 1 pC, the chgtol, at 50 mV of difference, so from there up the estimate is relative to the difference itself. For a difference that grows as exp(t / tau) under gear of order 2, the estimate then allows a step of about (27 trtol reltol)^(1/3) tau, which is 0.15 tau at trtol = 0.125 and the default reltol of 1e-3. Below 50 mV the cells grow slowly, and the floor keeps the noise of the first millivolts from cutting the steps of the noisy benches: a monitor of 1 nF, active from 1 mV, made a noisy ff_hot sample take 186 s against 100 s with 20 pF, for the same states (`signoff sim ... powerup_noise --corner ff_hot`, two samples each). The same chgtol leaves the devices' own charges, femtocoulombs, out of the estimate. Under the tight trtol they had cut the steps of every bit line read, 1094 time points of the read against 448 on the extracted tile at tt, for the same bits. Where the cells sit still, the largest step of 10 ns holds.

KLU took an extracted ss_cold power-up from 55 s to 46 s and gave the same 64 states and the same time points as ngspice's default solver, and both kits' planted cases of the tests ended alike with either. An earlier trial of KLU, with the old step, had changed 18 and 22 of 64 ss_cold states (R5.3), because those states were the integrator's, not the cell's.

The estimate alone does not prove anything. ngspice scales its truncation tolerance with the capacitor's current, so a step that jumps a cell across its snap makes its own large tolerance and can be accepted. What keeps the jump away is that the steps are already short when the snap starts. While the setting was chosen, single-cell probes outside the project planted 0.2, 1 and 10 mV of both signs on the pull-down and 1 mV on the pull-up at ss_cold. At trtol = 1 the SG13G2 cell with 1 mV on its pull-down still jumped to the wrong state, and with the 20 pF monitor 5 and 6 of the eight cells of SG13G2 and SKY130 crossed their snap in one step, one of each into the wrong state, while at 0.5 and 0.125 all eight cells of both kits took their own state, and without the monitor a trtol of 0.125 or 0.05 alone left 2 or 3 of the eight wrong on each kit. So the settings are held by the checks below, not by the formula, and the tests repeat the 1 mV cases.

The other way, ngspice's voltage-based truncation estimate (`.option newtrunc`) with a tight reltol and no monitors, held on single cells but not on the extracted tile. The ss_cold deck of sample 1 of the CI signoff run of this change was run on one core per setting against a reference at a largest step of 0.2 ns:

| Setting | Cells against the reference | Step growth | Time |
|---|---|---|---|
| reference, default step control, largest step 0.2 ns | | 0.446 | 180 s |
| newtrunc, reltol 1e-4, largest step 10 ns | 15 of 64 | 1.96 | 26.8 s |
| newtrunc, reltol 5e-5, largest step 5 ns | 6 of 64 | 1.82 | 31.1 s |
| newtrunc, reltol 3e-4, largest step 10 ns | 18 of 64 | 2.01 | 23.8 s |
| monitors, trtol 1 | 2 of 64 | 1.98 | 37.2 s |
| monitors, trtol 0.5 | 0 | 0.166 | 36.4 s |
| monitors, trtol 0.25 | 0 | 0.158 | 36.1 s |
| monitors, trtol 0.125, the bench's setting | 0 | 0.118 | 41.5 s |
| monitors, trtol 0.0156 and 5 ns, the halving proof's setting | 0 | 0.065 | 53.4 s |

So the decks keep the monitors at trtol 0.125. A looser trtol would save about an eighth of the time, and trtol 1 already fails on the tile as it did on single cells.

The tile's `powerup` deck switches its monitors off through a gate node 100 to 150 ns after the hold starts, by which every cell has resolved, so that they leave the reads alone. The noisy benches stop at resolution and keep them on.

| Deck | Where |
|---|---|
| single-cell power-ups of `moot noise`, `moot regen` and the tests | `moot::powerup::deck` |
| noisy single cells of `moot flips` | `moot::skew::flips_deck` |
| the tile's `powerup` bench | `moot::tile::powerup_deck` on `benches/powerup.sp` |
| the tile's `powerup_noise` and `ramp_trend` benches | `moot::tile::noisy_deck`, run by `benches/powerup_noise.tcl` |
| the tile timing of `make budget` | `benches/budget.tcl` |

The response deck of `moot skew` keeps a plain largest step of 10 ns. It is read where the offset cell's difference has grown to 10 mV, before any cell snaps, and with the monitors its charge pulses drove the step below ngspice's least on SG13G2 at tt. The `pattern` and `poweroff` decks keep their own step settings. The pattern bench writes its states through the bit lines, far from balance, and was not proved by halving. The poweroff deck runs with tight tolerances and a time point every 20 ns through both ramps, and kept its states when those were cut to 5 ns over 12 samples at ss_cold (`doc/poweroff.md`), a proof that this step did not repeat.

## How fast the cell regenerates

`bin/moot regen` powers one cell up with 1 mV planted on its Q-side pull-down twice: at a fixed step of a 500 000th of the ramp (20 ps for the 10 us ramp) and as the benches step. From the fine run it takes the regeneration time constant, the shortest e-folding time of |V(Q) - V(QB)| over ten points while the difference lies between 1 mV and 90 % of the supply. It also gives the shortest e-folding time below 100 mV, where the cell is still close to linear. From the bench run it takes the step growth (below) and the largest step between 100 mV of difference and 90 % of the supply.

    make regen      # tt, ss_cold and ff_hot of both kits, and the trend's 1 us and 100 us ramps at tt

| Kit | Ramp | Corner | Regeneration time constant | at supply, difference | Below 100 mV | Bench step growth | Largest bench step, 100 mV to 90 % |
|---|---|---|---|---|---|---|---|
| SKY130 | 10 us | tt | 8.71 ns | 0.683 V, 582 mV | 74 ns | 0.131 | 8.99 ns |
| SKY130 | 10 us | ss_cold | 0.622 ns | 1.135 V, 740 mV | 65.1 ns | 0.132 | 7.55 ns |
| SKY130 | 10 us | ff_hot | 41.9 ns | 0.330 V, 51 mV | 41.9 ns | 0.219 | 10 ns |
| SKY130 | 1 us | tt | 0.623 ns | 0.911 V, 705 mV | 8.51 ns | 0.126 | 0.903 ns |
| SKY130 | 100 us | tt | 269 ns | 0.487 V, 329 mV | 616 ns | 0.037 | 10 ns |
| SG13G2 | 100 us | tt | 733 ns | 0.224 V, 151 mV | 822 ns | 0.014 | 10 ns |
| SG13G2 | 10 us | tt | 24.2 ns | 0.381 V, 316 mV | 85.9 ns | 0.114 | 8.44 ns |
| SG13G2 | 10 us | ss_cold | 0.716 ns | 0.728 V, 489 mV | 56.2 ns | 0.122 | 3.74 ns |
| SG13G2 | 10 us | ff_hot | 56.1 ns | 0.116 V, 34 mV | 56.1 ns | 0.156 | 10 ns |

The figures come from one `make regen` on the tree of this change, except the SG13G2 row at 100 us, which `bin/moot regen --kit ihp-sg13g2 --corner tt --ramp 100e-6` added with the trend's 100 us noise sizing and which `make regen` now runs too. The cell regenerates fastest at ss_cold and at the 1 us ramp, where it decides at a high supply with fast devices. There the time constant falls below 1 ns only in the last part of the snap, above a few hundred millivolts of difference. Below 100 mV the difference grows with e-folding times of 40 to 90 ns at every 10 us corner, so a step of 10 ns there is safe, and the long steps of the last column sit at the lower edge of the band. What matters is each step against the cell's growth at that moment, which the step growth measures. In every run the bench's step ended the cell in the fine run's state.

## How each decision is proved

**Step growth, in every run.** `moot::step::growth` takes the largest change of any cell's V(Q) - V(QB) in one step, as ln(1 + |change| / |difference at the step's start|), over the steps that start with a difference between 50 mV and 90 % of the supply. A step of h across a growth of time constant tau gives h / tau, and a step that reverses a cell gives at least ln 2 = 0.69. The limit is 0.5, half the local e-folding time. Below 50 mV a cell grows slowly, but noise and a cell that crosses zero change its difference by a large share of itself in a short step: with a floor of 10 mV, a cell of the 1 us trend that crossed zero at 12 mV/ns read 0.43 in a step of 0.5 ns. In the probes of this change and in runs of the old noisy bench, every step that reversed a cell started from 0.125 V of difference or more.

| Where | Figure | Limit |
|---|---|---|
| `powerup` bench, every sample and corner | `powerup_step` row, own | at most 0.5 |
| `powerup_noise` bench | `noise_step` row, own | at most 0.5 |
| `ramp_trend` bench | `trend_step` row, own | at most 0.5 |
| `moot noise`, `moot flips` | the run fails above the limit | 0.5 |

**Halving, in the tests.** `tests/tile.test` case tile-6.1 runs the bench's deck writer on the schematic tile of one fixed mismatch draw (seed 1) at tt, ss_cold and ff_hot, once as the bench runs it and once with half the largest step and an eighth of trtol, which halves the step that the monitors allow. Every cell must take the same state in both. Cases tile-6.4 do the same for the trend's two 100 us power-ups on both kits, whose unit noise is a fixed table and so the same in both runs (`doc/noise.md`). At the bench's own step scale one cell of the SG13G2 schematic tile took another state than at a half and at a quarter of it, which agreed with each other, so those power-ups run at half the scale (`moot::tile::slow_scale`) and the case halves from there.

The noisy 10 us power-ups were halved once by hand on the extracted tiles of the signoff run of this change, with the mismatch of seed 1 and two power-ups a deck written by `moot::tile::noisy_deck` at step scales 1 and 0.5, so with the same tables in both runs: 0 of 64 cells changed in either power-up at tt and ss_cold on both kits. ff_hot was not halved.

**Planted offsets, in the tests.** `tests/powerup.test` cases powerup-3.3 plant 1 mV on the pull-down and on the pull-up, of both signs, at ss_cold on both kits, and each cell must end in its own sense. Cases powerup-3.5 run the same decks with the old setting, without the monitor and with ngspice's default trtol, and at least one of the four must end wrong, which shows that the case can fail.

## Step settings tried at ss_cold

ss_cold costs most because every snap there is a nanosecond long and the whole tile steps with it. The settings below were tried on the `powerup` deck of sample 1 of the extracted ss_cold tile of each kit, from the signoff run of this change, against a reference at a quarter of the largest step (2.5 ns) with bypass off and trtol 0.125. A setting counts only where all 64 states equal the reference's and the step growth stays at most 0.5. The iterations are ngspice's own count and repeat exactly. The CPU seconds are of one thread pinned to a core while the machine's other cores carried other runs, so they vary by a third from run to run, and no core of this machine was idle.

| Kit | Setting | States against the reference | Step growth | Time points | Iterations | CPU |
|---|---|---|---|---|---|---|
| SKY130 | reference, largest step 2.5 ns | | 0.190 | 5915 | 20 942 | 25.2 s |
| SKY130 | the benches' setting, trtol 0.125 | 64 of 64 | 0.167 | 3684 | 16 474 | 19.7 to 41.8 s |
| SKY130 | `.option bypass=1` | 64 of 64 | 0.180 | 4154 | 16 941 | 20.6 to 34.6 s |
| SKY130 | trtol 0.25 | 64 of 64 | 0.196 | 3224 | 14 978 | 27.1 to 31.2 s |
| SKY130 | trtol 0.5 | 64 of 64 | 0.254 | 2874 | 15 792 | 27.7 s |
| SKY130 | trtol 1 | 64 of 64 | 1.46, over the limit | 2495 | 18 227 | 21.5 s |
| SKY130 | monitor 0.4 V tanh(difference / 0.4 V) | 64 of 64 | 0.234 | 2733 | 14 835 | 21.5 s |
| SKY130 | monitor 0.7 V tanh(difference / 0.7 V) | 64 of 64 | 0.165 | 3246 | 15 261 | 20.7 s |
| SKY130 | monitor 0.2 V tanh(difference / 0.2 V) | 64 of 64 | 1.40, over the limit | 1923 | 13 204 | 23.8 s |
| SG13G2 | reference, largest step 2.5 ns | | 0.079 | 5926 | 19 608 | 56.3 s |
| SG13G2 | the benches' setting, trtol 0.125 | 64 of 64 | 0.106 | 3594 | 15 355 | 41.3 to 53.9 s |
| SG13G2 | `.option bypass=1` | 64 of 64 | 0.106 | 3594 | 15 355 | 41.2 to 50.6 s |
| SG13G2 | trtol 0.25 | 64 of 64 | 0.148 | 3170 | 13 826 | 38.9 to 42.3 s |
| SG13G2 | trtol 0.5 | stopped, step too small at 5.89 us | | | | |

bypass changes nothing on SG13G2, whose PSP models come through OSDI, and adds iterations on SKY130. A monitor that saturates, d tanh(difference / d), leaves the bend of a resolved cell out of the estimate: at d = 0.4 V it took 26 % fewer time points but only 10 % fewer iterations, and at 0.2 V the steps past the monitor's knee grew cells by 1.40, over the limit, although no state changed. A looser trtol, like the saturating monitor, takes fewer time points but more iterations each, since a longer step needs more Newton passes: trtol 0.25 saves 9 % of SKY130's iterations and 10 % of SG13G2's, trtol 0.5 saves 4 % on SKY130 and fails on SG13G2, and trtol 1 passes the growth limit. The steps through the snaps are held less by trtol than these figures suggest. Over the 1 us in which most cells snap, the largest step growth of any cell in a step is 0.03 at the median, a fifth of what the monitors allow for a pure exponential, because the monitors also see the bend of each cell's difference as it saturates. No setting was taken: trtol 0.25 passes the test above and would save about a tenth of every tile power-up, and it stays the next step lever (README, Budget), since taking it means proving the planted cases and the halving cases again.

## Noisy power-ups

The noisy benches draw each unit noise source from a table (`doc/noise.md`). ngspice's `trrandom`, which they used before, sets a breakpoint at every draw, and after each breakpoint ngspice starts again from a tenth of the breakpoint spacing and doubles. Each NT of 10 ns then took 4.5 time points through the whole ramp, where a noiseless deck takes one (a noisy tt power-up of the extracted SKY130 tile: 449 time points in its first microsecond). A table read by a B source sets no breakpoint. Whole noisy decks of sample 1 on the extracted SKY130 tile, run by hand from the same run folders, took this CPU on one thread each, six at once:

| Corner | trrandom | tables | Saving |
|---|---|---|---|
| tt | 154.8 s | 113.9 s | 26 % |
| ss_cold | 429.9 s | 349.0 s | 19 % |
| ff_hot | 110.5 s | 81.4 s | 26 % |

Each reset reloads the deck, and a table deck of five power-ups is about 5 MB, so each power-up spends 4 to 5 s parsing it, which the figures above include. The tables also carry a corner at every draw, and the monitors saw them: at ff_hot, with fast storage nodes, the bare tables ended power-ups 2 to 5 of both samples in a step too small. Each table therefore reaches its node through a low-pass of a quarter of NT (`moot::noise::unit_sources`), with which those power-ups finish. At tt the low-pass took the first power-up of sample 1 from 847 to 1233 accepted time points, and the table above is with it. The third power-up of every five had no noise at all before this change, because ngspice 45 takes `draw == 3` as false after `alterparam draw = 3` (R10.5).

## Cost

The monitors and the tighter trtol add time points at each snap, and most of them fall where the cells snap: on the extracted ss_cold tile above, 2071 of 3729 time points lie in the microsecond where most cells decide. On the schematic tile of seed 1, single-threaded, one power-up of the `powerup` bench took 14.2 s, 14.9 s and 12.4 s at tt, ss_cold and ff_hot with the old step, and 20.8 s, 41.0 s and 16.3 s with this one. The README's Budget section gives the extracted tile's figures and the CI times.
