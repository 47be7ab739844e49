# Start-up statistics

`moot skew` predicts how the cell's mismatch and its storage-node noise share the power-up decision: the mismatch sigma_m, the noise sigma_n, the fully-skewed mismatch, the share of cells in each class of *Modeling SRAM Start-up Characteristics For Physical Unclonable Functions*, section 3.3, the ones fraction and the fractional Hamming distance (FHD) between power-ups of one instance. `moot flips` checks sigma_n against noisy ngspice power-ups.

Every offset here is a gate offset of the Q-side pull-down, the offset that the benches plant, positive towards a one (Q high). A pull-up threshold difference enters through its weight, the response to a pull-up gate offset over the response to a pull-down gate offset.

## Running it

    bin/moot skew --kit sky130 --corner tt
    bin/moot flips --kit sky130 --corner tt --sigmas 1 --runs 100      # the short form, in CI
    make skew                                                          # tt, ss_cold and ff_hot of both kits
    bin/moot fhd --kit sky130 --runs build/compare/sky130              # the tile's FHD against the model
    make compare                                                       # 400 power-ups at 1 and 2 sigma_n and 12 tiles, outside CI

`moot skew` needs `make kit` (the fit and the mismatch tables) and `make noise` (the envelope of the corner).

| Option | Commands | Default | Use |
|---|---|---|---|
| `--kit NAME` | both | required | the kit |
| `--corner NAME` | both | tt | a corner of the locked limits |
| `--sizes FILE`, `--netlist FILE` | both | the kit's | the cell; `puf(width_pullup_q)` and the like set one side apart |
| `--noise FOLDER` | both | `build/noise/KIT/CORNER` | the envelope and the window |
| `--ramp S` | skew | 10e-6 | ramp time for the corner supply |
| `--confidence SIGMAS` | skew | 3.09 | noise sigmas beyond which a cell is fully skewed |
| `--sigmas LIST` | flips | 1 | planted offsets in sigma_n, by commas |
| `--runs N` | flips | 100 | power-ups at each offset |
| `--seed N` | flips | 1 | seed of the first deck of 100 power-ups; each further deck takes the next |

`moot skew` writes `build/skew/KIT/CORNER/skew.tcl`, and `moot model` adds its figures to its table at that corner, with the run that gives or will give each simulated partner.

## Method

While V(Q) - V(QB) stays small the cell is linear in it, so its sign late in that phase is the sign of a sum: delta B for a planted offset delta, plus the noise charge put on the storage nodes at each moment s, weighted by G(s), the difference it leaves at that late time T. For a differential noise current of two-sided density S(VDD), which is the one-sided density of one node's source, the noise variance is V = integral of G(s)^2 S ds, and

    sigma_n = sqrt(V) / B.

Noiseless ngspice power-ups measure B and G in one run: a cell with an offset of 0.1 mV and one with twice it (the two must agree within 5 %, or the run fails as not linear), a cell with a pull-up offset, the cell as drawn, and a cell for every 10 mV of the ramp with a charge of 2e-19 C put on Q as the ramp passes it, each less a cell left alone. T is where the offset cell's difference has grown a hundred times. These cells are the cell made symmetric, its Q-side devices taking their QB-side partners' sizes, so that they follow the balanced common mode. The cell as drawn gives a systematic offset, where one side differs.

The rest follows from sigma_m and sigma_n.

| Figure | Formula |
|---|---|
| sigma_m | sqrt(sigma_pd^2 + (w sigma_pu)^2), the pull-down and pull-up pair sigmas of `moot kit` at the drawn sizes, w the pull-up weight |
| fully-skewed mismatch | 3.09 sigma_n, one flip in a thousand power-ups |
| classes | non-skewed below 0.5 sigma_n, fully skewed beyond the fully-skewed mismatch, partially skewed between, for offsets normal with sigma_m |
| ones fraction | Phi(offset / sqrt(sigma_m^2 + sigma_n^2)), 0.5 for a symmetric cell |
| FHD | arccos(sigma_m^2 / (sigma_m^2 + sigma_n^2)) / pi |

Beta mismatch is left out. SKY130 varies the threshold only, and SG13G2's beta differences of 3 % would weigh about 1 mV in gate offset at the overdrives of the decision.

The state is chosen at low supply. The charge that counts most is put on at 40 to 320 mV at tt and ss_cold, far below the decision supply of `moot noise` (4 UT of difference, 0.35 to 1.10 V there), so `moot noise` carries its grid down to 50 mV. There the pull-ups carry far more current than the pull-downs, and a pull-up offset weighs 2 to 19 times a pull-down offset at tt and ss_cold. A first form of the method, linearised at the trip point of a held inverter, put sigma_n 40 % low on SG13G2 at tt: at low supply the common mode lags far below the trip point.

## Predictions

From `make skew`, on the schematic netlists at a 10 us ramp.

| Kit | Corner | sigma_m (mV) | sigma_n (mV) | Pull-up weight | Fully skewed (mV, share of Vth) | Non / partially / fully skewed | FHD |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | 382.6 | 8.46 | 12.1 | 26.1, 4.0 % | 0.9 / 4.6 / 94.6 % | 0.99 % |
| SKY130 | ss_cold | 598.3 | 7.49 | 19.2 | 23.1, 3.0 % | 0.5 / 2.6 / 96.9 % | 0.56 % |
| SKY130 | ff_hot | 89.1 | 2.36 | 0.71 | 7.3, 1.4 % | 1.1 / 5.5 / 93.5 % | 1.19 % |
| SG13G2 | tt | 45.0 | 6.04 | 2.09 | 18.7, 4.1 % | 5.4 / 26.9 / 67.8 % | 6.01 % |
| SG13G2 | ss_cold | 110.9 | 7.90 | 6.45 | 24.4, 4.4 % | 2.8 / 14.6 / 82.6 % | 3.20 % |
| SG13G2 | ff_hot | 32.0 | 2.73 | 0.88 | 8.4, 2.7 % | 3.4 / 17.4 / 79.2 % | 3.83 % |

## Against noisy power-ups

Each power-up is one cell of a deck of 100 with its own noise sources from `noise.spice`, the planted offset in series with the Q-side pull-down's gate, and a fixed seed for each deck. A flip is a power-up that ends against the offset. At 1 sigma_n a right sigma_n flips 15.9 %; a sigma_n twice as large flips 30.9 %, half as large 2.3 %.

From `bin/moot flips --kit KIT --corner CORNER --sigmas 1,2 --runs 400 --jobs 1`, one kit and corner a core, with the seeds that `make compare` uses. The decks step across each cell's snap as `doc/step.md` describes, and each deck fails when a step grows a cell's difference by more than half its local e-folding time.

| Kit | Corner | Flips at 1 sigma_n | Flips at 2 sigma_n | sigma_n by probit (mV) | Probit over predicted |
|---|---|---|---|---|---|
| SKY130 | tt | 17.5 % | 3.5 % | 9.28 | 1.097 |
| SKY130 | ss_cold | 18.5 % | 1.8 % | 7.32 | 0.978 |
| SKY130 | ff_hot | 17.5 % | 1.5 % | 2.23 | 0.948 |
| SG13G2 | tt | 15.2 % | 4.0 % | 6.68 | 1.104 |
| SG13G2 | ss_cold | 13.5 % | 2.8 % | 7.99 | 1.012 |
| SG13G2 | ff_hot | 14.5 % | 2.0 % | 2.64 | 0.968 |

The probit lies within 11 % of the prediction at every corner of both kits. Before step 8 the decks took a largest step of 10 ns without the monitors, and at ss_cold they flipped 35.5 % and 29.8 % on SKY130 and 35.8 % and 24.2 % on SG13G2, 3.48 and 2.84 times the predicted sigma_n. Those flips were the integrator's: a step longer than the snap reversed cells whatever their offset (design review, finding 13). The same decks at tt and ff_hot gave the same counts before and after, since the cells there regenerate slowly against the step.

### The short form

CI runs 100 power-ups at the predicted 1 sigma_n on each kit at tt and at ss_cold and passes on 7 to 22 flips. The window's ends are the midpoints on the probit scale between the prediction and a factor of 2 either way: Phi(-1.5) = 6.7 % and Phi(-0.75) = 22.7 %. For a right sigma_n the count is binomial with a mean of 15.9 and a sigma of 3.7, inside the window 96 % of the time; a sigma_n twice too small (30.9 % expected) passes 3 % of the time and one twice too large (2.3 %) under 1 %. Its seeds are fixed, so a run repeats. Its 100 power-ups are the first deck of the 400 above: 15 flips on each kit at tt, 13 on SG13G2 at ss_cold, and 25 on SKY130 at ss_cold. That last count lies outside the window although the 400 runs put sigma_n within 3 % of the prediction there, one of the 4 % of right runs that the window fails, and it stays in `tests/skew.test` as a listed miss.

## The tile's FHD against the model

`make compare` also runs the tile's `powerup_noise` bench on 12 instances at each of tt, ss_cold and ff_hot, each instance a mismatch sample of the extracted SKY130 tile with 6 noisy power-ups:

    signoff sim signoff/puf_sky130.toml powerup_noise --corner CORNER --samples 12 -D noise_powerups=6 --out build/compare/sky130/CORNER
    bin/moot fhd --kit sky130 --runs build/compare/sky130 --instances 12

Each run writes its states to `states.txt`. `bin/moot fhd` takes each instance's FHD over all 15 pairs of its power-ups, which is the statistic of the model's arccos(sigma_m^2 / (sigma_m^2 + sigma_n^2)) / pi, and sets the mean over the instances beside the model's figure at the same corner.

| Corner | Bench FHD, mean of 12 (%) | Least and greatest instance (%) | Model (%) | Bench over model |
|---|---|---|---|---|
| tt | 1.102 | 0.00, 2.71 | 0.995 | 1.108 |
| ss_cold | 1.085 | 0.00, 2.71 | 0.563 | 1.926 |
| ff_hot | 0.729 | 0.00, 1.67 | 1.189 | 0.613 |

These figures come from one run of the two commands above, on the tree of step 8, four jobs at a time at ss_cold and tt and one at ff_hot. At tt the bench lies 11 % above the model, as the probit of the single-cell flips does (1.097). At ff_hot it lies 39 % below. The model puts 3.3 % of its chance at or below that ratio, so the model is about 1.6 times high there. At ss_cold it lies 1.93 times above, where the model gives a ratio within 1.414 89 % of the time, so the model is about 2 times low there. The flips put sigma_n within 6 % at both corners, so both gaps are more likely in sigma_m, through the pull-up weight that multiplies the pull-up mismatch (19 at ss_cold, 0.71 at ff_hot), than in the noise.

Before step 8 the ss_cold bench gave 17.7 %, 31 times the model, with 12.1 to 22.5 % over the 12 tiles. A third of its cells took states that the integrator's time points chose (design review, R5.3 and R8.1). With the steps converged the ss_cold FHD is 1.09 %, well inside the specification's 15 %.

### The short form in CI

One 64-cell tile cannot tell a factor of 2 in sigma_n. At tt the model gives an FHD of about 1 %, which in 64 cells and a few power-ups is two or three cells near balance, and which cells those are is itself a draw. So CI pools the four instances that its signoff run already simulates, two samples at tt and two at ff_hot, each of 5 power-ups, where the model holds, and judges the pooled ratio of bench to model:

    bin/moot fhd --kit sky130 --runs build/signoff/puf_sky130 --corners tt,ff_hot --instances 2 --bound 1.414

For small sigma_n / sigma_m the FHD is close to sqrt(2) sigma_n / (pi sigma_m), so a sigma_n twice as large doubles it. The bound is the midpoint of 1 and 2 on the log scale, sqrt(2) = 1.414, an upper bound because a noise source that does not bind or is sized too large raises the FHD. `bin/moot fhd` computes the chance of passing from the exact distribution of the pooled count under the model: each cell's count of differing pairs averaged over its offset, summed over 64 cells and over the instances. It prints the chances with every judged run.

| Instances pooled | Passes at the sized sigma_n | Passes at twice it | Passes at half |
|---|---|---|---|
| tt and ff_hot, 2 each, 5 power-ups (CI) | 82.8 % | 15.1 % | 99.4 % |
| one tt instance, 6 power-ups | 72.5 % | 35.3 % | 91.3 % |
| 12 instances at tt and 12 at ff_hot, 6 power-ups (`make compare`) | 99.1 % | 0.4 % | 100 % |

The short form costs no simulation of its own. It rejects a doubled sigma_n five times in six, and fails a right one about one time in six, but its seeds are fixed, so a run repeats. It leaves a halved sigma_n to the flips short form above. On the signoff run of this change it gave 0.930 (tt 0.785, ff_hot 1.051).

### Direction

`tests/skew.test` widens the Q-side pull-up, 0.42 to 0.50 um on SKY130 and 0.30 to 0.36 um on SG13G2, in copies of the sizes and the netlist. The prediction moves the ones fraction of one cell without mismatch to 1.000 on both kits and that of a tile to 0.672, and 100 noisy power-ups of the widened cell gave 100 ones on each kit. The single cell saturates, so this checks the direction, which the tile's fault of step 5 checks again with mismatch.
