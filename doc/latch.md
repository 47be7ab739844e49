# The bit line latch

`moot latch` sizes `sense_latch`, the StrongARM latch with output inverters that reads a bit line pair precharged to VDD. It predicts the input-referred offset sigma and the decision time from the kit's square-law fits and mismatch, searches the smallest sizes that meet the specification's rows at every corner, writes them to `sizes/sky130_latch.tcl`, and sets both figures against ngspice runs of a schematic netlist of its own.

## The design

An nfet input pair, its gates on INP and INN, shares a tail nfet that CLK switches. A cross-coupled nfet pair sits on the input pair's drains, and a cross-coupled pfet pair ties the latch nodes to VDD. Four pfet reset switches hold both latch nodes and both input-pair drains at VDD while CLK is low, and an inverter on each latch node drives OUTP and OUTN. When CLK rises, the input pair discharges its drains at a rate set by the inputs, the cross-coupled pairs regenerate the difference, and OUTP goes high when INP was above INN.

| Port | Use |
|---|---|
| CLK | clock: reset while low, decides on the rising edge |
| INP, INN | bit line pair, precharged to VDD |
| OUTP, OUTN | outputs; OUTP high when INP > INN at the edge |
| VDD, VSS | supply |

| Role | Devices | Drawn (um, a finger) | Fingers | Chosen by |
|---|---|---|---|---|
| input | 2 nfets, INP and INN | 2.0 x 0.3 | 4 | the search |
| tail | 1 nfet | 1.0 x 0.15 | 4 | the search |
| cross_n | 2 nfets | 2.0 x 0.3 | 2 | the search |
| cross_p | 2 pfets | 2.0 x 0.15 | 2 | the rule: the nfets' width and fingers at the least length |
| reset | 4 pfets | 0.42 x 0.15 | 1 | the rule: the least device |
| buffer_n, buffer_p | 2 inverters | 0.42 x 0.15 and 0.84 x 0.15 | 1 | the rule: the least nfet, a pfet twice as wide |

Every finger is a device of its own in the tool's netlist, as in an extracted layout, so each finger draws its own mismatch. On SKY130 a single instance with nf fingers draws once for its whole width, and the kit's geometry factors then give the input pair about 1.17 times less sigma than four fingers of their own, by hand from the kit's threshold mismatch expression.

The reset switch precharges a latch node, VDD C_L / I_on, in 0.52 ns at tt and 0.90 ns at ss_cold, so the clock must stay low about three times that before each decision.

## Running it

    bin/moot latch --kit sky130                                    # evaluate sizes/sky130_latch.tcl, ngspice at every corner
    bin/moot latch --kit sky130 --offset-corners all               # with the mismatch runs at every corner (make latch)
    bin/moot latch --kit sky130 --size sizes/sky130_latch.tcl      # search and write the sizes (make latch-size)

| Option | Default | Use |
|---|---|---|
| `--kit NAME` | required | the kit; only sky130 has a search space yet |
| `--sizes FILE` | `sizes/sky130_latch.tcl` | the sizes to evaluate |
| `--size FILE` | | search the smallest sizes and write them to FILE |
| `--load FF` | the sizes file's, the tile's when searching | bit line load on each input, or `tile` to measure it |
| `--devices FILE` | `build/kit/sky130/latch/devices.tcl` | the device parameters, characterised when missing or short of a geometry |
| `--pairs N` | 200 | mismatch pairs a geometry and corner |
| `--simulate WHAT` | all | none, decide (the decision time) or all (with the offset runs) |
| `--offset-corners LIST` | tt | corners of the mismatch runs, by commas, all or none |
| `--samples N` | 40 | mismatch samples of an offset run, at least 30 |
| `--seed N` | 1 | seed of the mismatch runs |
| `--output FILE` | `build/latch/sky130/table.csv` | the table; the runs go beside it |

The corners are those of `signoff/latch_sky130.limits.toml`: tt, ss_cold, ff_hot, sf_hot and fs_hot. An unknown kit, such as `nokit`, a garbled sizes or device file, or an option out of range stops the command with exit status 2 before any run.

## The bit line load

Each input sees the tile's bit line. `moot latch` measures it with ngspice on the extracted tile that `signoff extract signoff/puf_sky130.toml puf_tile8` writes to `build/extracted/puf_tile8.spice`: the tile at tt, 27 C and 1.8 V, the bit lines at the supply, the word lines at VSS and every cell held in a state, one AC analysis at 1 MHz on each of the 16 bit lines alone. The mean is latch(load_ff), 7.29 fF, with every line between 7.16 and 7.31 fF. The same deck on the schematic netlists of `make netlists` gives 2.22 fF, the eight access junctions without the wiring, so without the extracted tile the tool takes the schematic's figure times 3.3, the ratio of the two.

## Device parameters

Before it predicts, `moot latch` characterises every geometry that the latch may draw at every corner of the latch limits, one finger each, and writes `build/kit/sky130/latch/devices.tcl` beside the bitcell's files of `moot kit`, which it leaves as they are. One deck a corner holds every geometry.

| Figure | Method |
|---|---|
| vth, beta, lambda | as `moot kit` fits them (`doc/model.md`), lambda at 0.5 V of overdrive |
| theta | Id = beta / 2 Vov^2 (1 + lambda Vds) / (1 + theta Vov), least squares over the transfer sweep from 0.1 V above Vth to the supply |
| body | the nfet threshold with its source 0.2 to 1.2 V above its body, by the same tangent |
| beta_on | the triode law beta_on (Vov Vds - Vds^2 / 2) at full gate drive, fitted up to half the supply or the overdrive |
| i_on | the current at full gate and drain drive, as measured |
| c_drain, c_gate, c_gd | AC at 1 MHz, the node at 0.75 of the supply and the rest at the device's rail; c_gd is the overlap, the device off |
| mismatch | 200 pairs of the corner's mismatch section (`tt_mm` and the like) at the corner's temperature, measured as `moot kit` measures them, a deck for each geometry and corner with a seed from their names, so that a geometry draws the same pairs whatever else is characterised |

The nfet pair sigma of a finger at tt runs from 28.0 mV at 1.0 x 0.15 um to 3.8 mV at 2.0 x 1.0 um. The kit's mismatch does not depend on the corner, so the corners' figures differ by the sampling spread of 200 pairs, about 5 %, and that spread picks the offset's worst corner. Between measured geometries the tool takes the geometry form of `moot kit`, fitted to the corner's measured points, and fails on a residual above 20 %. SKY130 varies the threshold alone, so no beta term enters the offset.

## The model

The model runs in Tcl without a simulator, about 0.1 s a corner.

**Devices.** Each finger conducts the lesser of its saturation law, beta / 2 Vov^2 (1 + lambda Vds) / (1 + theta Vov), and its triode law at full gate drive, beta_on (Vov Vds - Vds^2 / 2), with the nfet threshold at its source bias.

**Kickback.** The bit lines float while the latch decides, and the input devices couple each input to the tail node and to its drain. An input moves by k_t = C_gs / (C_gs + C_gd + C_BL) of the tail node's swing and k_x = C_gd / (C_gs + C_gd + C_BL) of its drain's, with C_gs two thirds of the input fingers' gate capacitance. At the chosen sizes k_t is 0.60: the tail node falls from about 1 V towards VSS and the inputs follow it by 0.6 of that, which starves the input pair. This sets the decision time more than any C/gm.

**Offset.** The integration's operating point solves 2 I_in(V_in(VT) - VT) = I_tail(VT) for the tail node VT, the inputs kicked down by the tail node's fall. Then

    sigma^2 = (sigma_input / sqrt(n_input))^2 + (sigma_cross / sqrt(n_cross))^2

with each sigma the pair sigma of one finger. The cross-coupled nfet pair's threshold offset counts in full. The gm ratio of the two pairs at the half tail current I1, the referral the issue named, is printed beside it as `cross_referral`, and ngspice measures the same share with an offset of 10 mV planted on one cross-coupled nfet. Over the five study sizes and the chosen sizes, at every corner, the planted share lay between 0.30 and 0.80, while the gm ratio ran from 0.48 to 2.7 times it and grew with the cross pair's size where the planted share hardly moved (study sizes a and b). Counting the cross pair in full bounds every share seen, and the search buys the cross pair's mismatch down rather than trusting the ratio.

**Decision time.** The node equations of the latch run in time, C dV/dt = the sum of the device currents, on the lumped capacitances of the tail node, the two drains, the two latch nodes and the two outputs, with the inputs kicked as above. The clock rises over 20 ps, the latch starts from its reset state, INP sits at VDD and INN 50 mV below it, and the time runs from the clock at 50 % to OUTP at 90 % of the supply. Explicit Euler moves no node by more than 5 mV a step; halving that moves the time by under 0.1 %. The run gives the phases of the issue on the way: the integration ends where the drains' common mode sits a cross-pair threshold (at its own source bias) below VDD, the regeneration where the latch nodes stand half the supply apart, and the buffer where OUTP reaches 90 %. tau = C_L / (gm_n + gm_p) at I1 is printed with them.

A closed form t1 + tau ln(VDD / 2 / dV0) + t_buffer, with t1 = C_X V_on / I1, dV0 = (gm / I)_in V_on dVin and tau at I1, came out 2 to 5 times short of ngspice on study sizes a to d while it was being developed, the kickback left out. Those runs were not kept. The tool integrates instead.

## Sizing

The search runs over the input pair at 1 or 2 um a finger and 0.15 to 1 um long with up to 12 fingers, the cross-coupled nfets at 1 or 2 um and 0.15 or 0.3 um with up to 12, and the tail at 0.42 or 1 um and 0.15 um with up to 8, with the other roles by the rules of The design. It orders the 73 728 sizes by gate area, two of each paired role and of each buffer device, four resets and one tail, and takes the first that meets 8 mV of offset sigma and 255 ps at every corner. 255 ps is 85 % of the 300 ps limit, since the model's time ran from 0.84 to 1.12 of ngspice's over the sizes of this guide. The search reads the offset of every corner before it runs any transient.

The chosen sizes, 9.63 um2 of gate, predicted by `bin/moot latch --kit sky130 --offset-corners all` on the committed file:

| Corner | Offset sigma (mV) | Time (ps) | Integration (ps) | Regeneration (ps) | Buffer (ps) | tau (ps) | I1 (uA) |
|---|---|---|---|---|---|---|---|
| tt | 6.98 | 176.5 | 43.1 | 103.5 | 29.8 | 10.8 | 347 |
| ss_cold | 7.92 | 227.4 | 57.7 | 98.1 | 71.5 | 10.6 | 258 |
| ff_hot | 7.38 | 158.9 | 35.3 | 114.5 | 9.1 | 12.5 | 425 |
| sf_hot | 7.81 | 216.7 | 47.4 | 134.3 | 35.0 | 14.3 | 250 |
| fs_hot | 6.84 | 238.6 | 71.4 | 146.1 | 21.0 | 16.6 | 206 |

The worst offset is at ss_cold, 7.92 mV, and the worst time at fs_hot, 238.6 ps.

## Model against the tool's ngspice runs

`moot latch` runs its own schematic netlist of `moot::latch::netlist` in ngspice, one thread a run.

| Run | Deck | Figure |
|---|---|---|
| decide | one latch of the corner's section, each input a bit line of latch(load_ff) charged through 1 Mohm, INP at VDD and INN 50 mV below, and the reverse; each at a largest step of 2 ps and of 1 ps | errors, and the time from the clock at 50 % to the rising output at 90 %, slower sign |
| offset | 40 latches of the corner's mismatch section in one deck, INN at VDD - 25 mV, a bisection on INP - INN to 0.1 mV inside one ngspice run so that every latch keeps its draw; each latch decides again 0.1 mV outside both ends of its interval at both steps, and a latch that does not flip there fails the run | the sigma of the 40 offsets |
| referral | one latch without mismatch, 10 mV planted on the gate of one cross-coupled nfet, the same bisection | the input-referred share of the planted offset |

From `bin/moot latch --kit sky130 --offset-corners all` on the chosen sizes:

| Corner | Time, model (ps) | Time, ngspice (ps) | Ratio | Offset, model (mV) | Offset, ngspice (mV) | Ratio | gm ratio | Planted share | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 176.5 | 174.7 | 1.010 | 6.98 | 6.48 | 1.078 | 0.661 | 0.601 | 1.101 |
| ss_cold | 227.4 | 255.6 | 0.889 | 7.92 | 5.74 | 1.378 | 0.672 | 0.503 | 1.337 |
| ff_hot | 158.9 | 147.6 | 1.077 | 7.38 | 7.33 | 1.007 | 0.647 | 0.649 | 0.997 |
| sf_hot | 216.7 | 218.4 | 0.992 | 7.81 | 6.53 | 1.196 | 0.667 | 0.601 | 1.111 |
| fs_hot | 238.6 | 239.7 | 0.995 | 6.84 | 5.87 | 1.165 | 0.672 | 0.444 | 1.512 |

Both signs decided at every corner. Halving the step moved no decision and no time by more than 0.02 ps. The offset of 40 samples carries a sampling spread of about 11 %, so the model's 1.01 to 1.38 is mostly its bound on the cross pair showing. That run took 1047 s of ngspice on two cores of a busy machine, 17 CPU-minutes. The tests run the same with the mismatch at tt alone and hold every ratio within 0.6 to 1.6, which a factor of 2 on the decision time or on the offset breaks.

The study sizes, from `bin/moot latch --kit sky130 --sizes tests/cases/latch/sizes_study_X.tcl --offset-corners none`:

| Size | What differs | Time, model over ngspice, five corners | gm ratio at tt | Planted share at tt | Planted share, five corners |
|---|---|---|---|---|---|
| a | input 4 x 1.0 x 0.3, tail 4 x 1.0 x 0.15, cross pair 2 x 1.0 x 0.15 | 0.84 to 0.99 | 0.85 | 0.70 | 0.57 to 0.79 |
| b | a with the cross pair doubled | 0.85 to 1.06 | 1.28 | 0.73 | 0.61 to 0.80 |
| c | input 8 x 1.0 x 0.5, tail 2 x 1.0 x 0.15, cross pair 2 x 1.0 x 0.15 | 0.88 to 1.06 | 0.73 | 0.38 | 0.30 to 0.38 |
| d | input 2 x 2.0 x 0.5, tail 2 x 1.0 x 0.15, cross pair 4 x 1.0 x 0.3 | 0.90 to 1.12 | 1.19 | 0.60 | 0.45 to 0.60 |
| e | the chosen sizes with 3 input fingers, tail 4 x 0.42 x 0.15 and one 1.0 x 0.3 cross finger | 0.87 to 0.95 | 0.34 | 0.59 | 0.44 to 0.69 |

Size e is where the gm ratio led the search while the model was being developed. With the gm ratio as the cross pair's referral its offset at tt comes to 7.1 mV, under the limit, and with the cross pair in full to 16.3 mV, while 40 mismatch samples at tt give 10.0 mV (`bin/moot latch --kit sky130 --sizes tests/cases/latch/sizes_study_e.tcl`). The full count is 1.63 times the Monte Carlo there, just outside 0.6 to 1.6, and the gm ratio's form 0.71 times it, on the side that lets a failing latch through. Where the cross pair dominates, the full count overstates the offset, and the search steers away from such sizes.

## Against the signoff run

The signoff run of `signoff/latch_sky130.toml` on the drawn and extracted `sense_latch` measures both figures with the benches `latch_decide` and `latch_offset`. Its figures are in the README's table, section The latch. You find them here as ratios to the tool's figures of the two tables above, the model's and those of its ngspice runs on the schematic.

| Corner | Time, model over signoff | Time, ngspice over signoff |
|---|---|---|
| tt | 0.693 | 0.686 |
| ss_cold | 0.593 | 0.667 |
| ff_hot | 0.733 | 0.681 |
| sf_hot | 0.669 | 0.675 |
| fs_hot | 0.708 | 0.712 |

The tool's own schematic runs fall as short as the model does, so the gap lies not in the node equations but between the tool's decide deck and the signoff run. The signoff run carries the wiring that its pex finds on the drawn latch, and its bench charges the inputs through switches and raises the clock in 50 ps, where the tool's deck charges them through 1 Mohm and raises the clock in 20 ps. The runs here do not part the two causes.

The signoff run takes the offset sigma at tt alone, over 30 samples. The model's figure at tt is 1.056 times it and the tool's ngspice figure of 40 samples 0.981 times it, both within the sampling spread of about 13 % for 30 samples.

## Cost

| Step | CPU |
|---|---|
| characterising the search space and searching, `make latch-size` | 7.7 minutes, 4.7 on two cores |
| characterising the chosen sizes alone, as a fresh CI build does | 1.5 minutes |
| evaluating with the mismatch at tt, as the tests do | about 4 minutes |
| evaluating with the mismatch at every corner, `make latch` | 13 to 17 minutes |
