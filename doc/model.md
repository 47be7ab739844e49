# The start-up model

MOOT's model is the square-law model of the 6T cell from *Modeling SRAM Start-up Characteristics For Physical Unclonable Functions*, chapter 4, coded in plain Tcl in `moot/model.tcl`. It predicts each inverter's VTC, its critical points and trip point, the PUF static noise margin (PSNM) and the hold SNM of the butterfly. You fit it to a kit with `moot kit` and compare it with ngspice with `moot model`.

## Running it

    bin/moot kit --kit sky130            # fit the square law, writes build/kit/sky130/params.tcl
    bin/moot model --kit sky130          # compare with the ngspice butterfly at every corner
    make kit model                       # both, on both kits

| Command | Reads | Writes |
|---|---|---|
| `moot kit` | the kit's models under `$PDK_ROOT`, `sizes/KIT.tcl`, the locked limits for the corners and temperatures | `build/kit/KIT/params.tcl`, `pelgrom.csv` and `pelgrom.tcl`, and one ngspice run folder a process and a mismatch grid point under `build/kit/KIT/runs/` |
| `moot model` | the parameter file, the sizes, the schematic netlist `build/KIT/netlist/puf_cell.spice`, `benches/butterfly.sp`, and the signoff report of the extracted cell where one exists | the printed table, `build/model/KIT/table.csv`, and one run folder a corner under `build/model/KIT/runs/` |

The kits are `sky130` and `ihp-sg13g2`. Each command prints its options with `--help`.

| Option | Commands | Default | Use |
|---|---|---|---|
| `--kit NAME` | both | required | the kit |
| `--sizes FILE` | both | `sizes/sky130.tcl` or `sizes/sg13g2.tcl` | device sizes |
| `--jobs N` | both | 2 | ngspice runs at once, one thread each |
| `--samples N` | kit | 200 | mismatch pairs a grid point, at least 200 |
| `--output FILE` | both | under `build/` | the file to write |
| `--params FILE` | model | `build/kit/KIT/params.tcl` | the fit |
| `--corner NAME` | model | all | one corner of the locked limits |
| `--temp C`, `--vdd V` | model | the corner's | another point |
| `--netlist FILE` | model | `build/KIT/netlist/puf_cell.spice` | the schematic netlist |
| `--report FILE` | model | `build/signoff/puf_KIT/report.json` | the signoff report |

## What the table holds

Each corner gets one row a figure, in mV, with the model, ngspice and their ratio. `table.csv` has the columns corner, vdd_v, temp_c, figure, predicted, simulated, unit, ratio, extracted, extracted_at and note.

| Figure | Meaning |
|---|---|
| hold_snm | largest square in the smaller eye of the two hold VTCs, as the butterfly bench measures it |
| psnm | least of the four PUF noise margins of section 4.3.2 |
| trip_1, trip_2 | where each inverter's output equals its input |
| a_v_il, a_v_oh, c_v_ih, c_v_ol | points A and C of inverter 1 (Q to QB), where the slope is -1 (section 4.3.1) |
| d_v_il2, d_v_oh2, b_v_ih2, b_v_ol2 | points D and B of inverter 2 (QB to Q) |

The extracted column holds the hold SNM of the signoff report, at the corners where its `hold_snm` or `hold_snm_skewed` row has its worst sample. That figure is the worst of 20 mismatch samples at the row's own supply and temperature, so no ratio is taken with it. The command also prints the model's run time against the ngspice butterfly's, both measured in the same run.

## The kit fit

`moot kit` sweeps the pull-down, pull-up and access device at their drawn sizes, one ngspice run a process with every temperature of the locked limits (-40, 27 and 125 C on both kits). The drain bias is half the kit's typical supply, which is where the trip point sits.

| Parameter | Sweep | Method |
|---|---|---|
| lambda | drain from 0 to the supply, in 5 mV steps, at gate magnitudes every 50 mV | least-squares line Id = I0 (1 + lambda Vds) over drain voltages from half the supply to the supply, interpolated between the two gate sweeps around the bias below |
| Vth, beta | gate from 0 to the supply at half the supply on the drain | sqrt(Id / (1 + lambda Vds)) over a 50 mV window, at its steepest: Vth where that tangent meets zero, beta twice its slope squared |
| Ioff | the drain sweep at zero gate | the current at the supply, for the leakage hand sum in `doc/sizing.md` |

lambda is taken at the overdrive that each inverter device has at the trip point of a balanced inverter at the fit supply, (supply - Vtn - |Vtp|) / 2, with thresholds first found without lambda. On SKY130 at tt and 27 C that is 0.255 V. The transition's gain is set there, and the fitted lambda grows steeply towards threshold (from 0.34 at 0.5 V to 2.1 at 0.1 V of overdrive for the SKY130 pull-down), so a fixed bias would not serve the cold corners.

## Mismatch

`moot kit` also measures the local mismatch of each device type from the kit's mismatch section at tt and 27 C (`tt_mm` on SKY130, `mos_tt_mismatch` on SG13G2). Every instance draws its own mismatch, so one ngspice run holds the 200 pairs of a grid point, with a fixed seed for each point.

| Step | Method |
|---|---|
| grid | each drawn W x L, and W and 2 W by L and 2 L, 4 W by L, W by 4 L and 4 W by 4 L around it |
| threshold | constant current, Id = 100 nA x W / L at a drain voltage of 50 mV, from a gate sweep in 10 mV steps, interpolating ln Id |
| beta | the two currents at equal overdrive, 0.3 V below full gate drive on the first device and dVth lower on the second, so that a pure threshold difference leaves none |
| A_VT | sigma(dVth) sqrt(W L), of the pair |
| geometry form | sigma(dVth) = (c0 + c1 / L + c2 / W + c3 / (W L)) / sqrt(W L), least squares weighted to relative error, the terms of the SKY130 models' own geometry factors. Between grid points the tool uses this form; at a grid point, the measured sigma |
| limits | a residual above 20 % at any grid point fails, and so does a pair with no threshold difference |

`pelgrom.csv` has the columns device, w_um, l_um, samples, sigma_dvth_mv, sigma_dbeta_pct and avt_mv_um. `pelgrom.tcl` holds the form's coefficients for the later steps.

From `make kit`, at the drawn sizes:

| Kit | Device | W x L (um) | sigma(dVth) of a pair | A_VT | sigma(dbeta/beta) | Worst residual of the form |
|---|---|---|---|---|---|---|
| SKY130 | nfet, pull-down | 0.42 x 0.15 | 86.4 mV | 21.7 mV um | 4.0 % | 6.5 % |
| SKY130 | nfet, access | 0.42 x 0.30 | 35.3 mV | 12.5 mV um | 1.1 % | |
| SKY130 | pfet, pull-up | 0.42 x 0.15 | 30.8 mV | 7.7 mV um | 0.26 % | 4.4 % |
| SG13G2 | nmos, pull-down and access | 0.30 x 0.13 | 28.5 mV | 5.6 mV um | 3.2 % | 9.3 % |
| SG13G2 | pmos, pull-up | 0.30 x 0.13 | 16.6 mV | 3.3 mV um | 3.0 % | 6.3 % |

A_VT is far from constant on SKY130: the nfet's falls from 21.7 to 5.9 mV um between 0.42 x 0.15 and 1.68 x 1.2 um, which is finding 6 of the plan's review, and why no single Pelgrom line serves. SKY130 varies the threshold alone, yet its nfet shows a beta difference of up to 4 % at equal overdrive. The model couples mobility to the threshold, so a threshold draw also changes the current above threshold. The figure is reported as measured. SG13G2 also varies W, L and mobility.

`tests/pelgrom.test` holds each drawn pair to within 20 % of the sigma that the kit's own mismatch parameters give by hand: 78.4, 33.0, 27.9 and 15.8 mV for the four rows of SKY130 pull-down, SKY130 pull-up, SG13G2 nmos and SG13G2 pmos.

## The model

Each device follows the regions of Table 4.1 and the currents of Table 4.2 on voltage magnitudes, with (1 + lambda Vds) in saturation. As in Table 4.2 the linear region has no lambda term, so the current steps by (1 + lambda Vov) at the edge of saturation. While the step lasts the VTC solver returns the edge itself, which puts a rising stretch of a few mV in the VTC. The model clamps each curve to its running least value before taking the largest square, as the butterfly bench does with its curves.

| Step | Method |
|---|---|
| VTC | bisection on Vout of the current balance at each input, 1000 inputs from 0 to VDD |
| trip point | bisection on Vin of Vout - Vin |
| points A to D | the first and the last input where gm_n + gm_p = gds_n + gds_p, which is where dVout/dVin = -1 |
| closed forms | points A and C checked against equations 4.29 and 4.35 where their regions hold (nfet saturated and pfet linear at A, the reverse at C) |
| PSNM | least of NM_H = V_OH - V'_IH, NM_L = V_IL - V'_OL, NM'_H = V'_OH - V_IH and NM'_L = V'_IL - V_OL |
| hold SNM | largest square in each eye by Seevinck's rotation, in `moot/butterfly.tcl`, which the butterfly bench's post script shares |

Equation 4.35 writes the pfet's term as (1 + lambda6 Vds) with a negative Vds, so the check passes lambda6 as the negative of the pfet's lambda. Both closed forms follow from the same currents as the VTC, and they meet the points found on it within 0.01 mV at every corner where the model has a VTC.

The two inverters may differ in every parameter, and the model refuses a supply at or below Vtn + |Vtp| of either inverter, a beta that is not positive and a negative lambda. Below Vtn + |Vtp| the square law leaves a span of inputs where both devices are off and the VTC is undefined.

## Results

From `bin/moot model --kit sky130` and `bin/moot model --kit ihp-sg13g2`, on the schematic netlists and without mismatch, each corner at its own supply and temperature.

| Kit | Corner | Hold SNM, model / ngspice (mV) | Ratio | PSNM, model / ngspice (mV) | Ratio | Trip point, model / ngspice (mV) |
|---|---|---|---|---|---|---|
| SKY130 | tt | 716.5 / 721.6 | 0.993 | 633.3 / 648.7 | 0.976 | 829.7 / 829.6 |
| SKY130 | ss_cold | none / 713.6 | | none / 680.7 | | none / 749.5 |
| SKY130 | ff_hot | 634.7 / 657.8 | 0.965 | 483.9 / 517.1 | 0.936 | 899.6 / 897.9 |
| SKY130 | sf_hot | 588.8 / 588.1 | 1.001 | 460.7 / 475.3 | 0.969 | 668.8 / 671.5 |
| SKY130 | fs_hot | 625.8 / 613.4 | 1.020 | 578.0 / 550.8 | 1.049 | 909.0 / 908.2 |
| SG13G2 | tt | 494.1 / 485.2 | 1.018 | 467.8 / 464.9 | 1.006 | 586.1 / 581.3 |
| SG13G2 | ss_cold | none / 486.4 | | none / 478.8 | | none / 530.5 |
| SG13G2 | ff_hot | 430.4 / 462.3 | 0.931 | 373.3 / 421.0 | 0.887 | 626.5 / 626.1 |
| SG13G2 | sf_hot | 428.1 / 417.8 | 1.025 | 416.4 / 398.9 | 1.044 | 563.3 / 561.4 |
| SG13G2 | fs_hot | 420.9 / 408.9 | 1.029 | 366.9 / 361.8 | 1.014 | 491.5 / 487.5 |

`tests/compare.test` holds every corner of both kits to a ratio of 0.77 to 1.3 for the hold SNM and the PSNM, which a factor of 2 would break. The trip points lie within 5 mV of ngspice. The points A to D lie within 4 % of ngspice, with two exceptions. V_IL at ff_hot on SG13G2 is 7 % low. V_OL is 11 to 13 mV high on SKY130 at every corner (a ratio of up to 1.18) and on SG13G2 at ff_hot, and within 1.2 mV at SG13G2's other corners. The model took about 0.3 s a corner in those runs, against about 5 s for the SKY130 butterfly and 0.4 s for SG13G2's.

## Where the model fails

At ss_cold the model has no VTC on either kit, and `moot model` prints that row with no prediction and says why. At -40 C the fitted thresholds add up to more than the corner's supply, while the real cell still works on its devices' subthreshold and near-threshold currents.

| Kit | Supply | Vtn + \|Vtp\| of the fit | ngspice hold SNM | ngspice PSNM |
|---|---|---|---|---|
| SKY130 | 1.62 V | 1.641 V | 713.6 mV | 680.7 mV |
| SG13G2 | 1.08 V | 1.093 V | 486.4 mV | 478.8 mV |

The two cases stay in `tests/compare.test` as listed misses in `tests/misses.txt`. Read the model's ss_cold margins from ngspice until a model with a subthreshold region takes its place.

## Errors

An unknown kit, a missing or garbled sizes, parameter, netlist or report file, an unknown option, a missing value, a corner the kit lacks and a temperature without a fit each stop the command with one line on standard error and exit status 2. A netlist whose device sizes differ from the sizes file, and a parameter file fitted at other sizes, are input errors too, so the model and ngspice always see the same cell. A failed ngspice run or fit exits with status 1.
