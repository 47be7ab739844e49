# MOOT

MOOT (Mismatch-Ordered Onset Tool) sizes power-up-fingerprint SRAM. It turns the analytical start-up model of the 6T cell from *Modeling SRAM Start-up Characteristics For Physical Unclonable Functions* (chapter 4) into device sizes, and proves them on a fingerprint bitcell, its 8x8 tile and a StrongARM bit line latch, on SKY130 and SG13G2, over -40 to 125 C.

This release holds the first block, the SKY130 bitcell `puf_cell` and its tap `puf_tap` from schematic to a signed-off layout, and the first parts of the tool: `bin/moot` fits the square-law model to both kits and compares it with ngspice, measures the devices' mismatch, sizes the storage-node noise of the power-up benches, and predicts the start-up statistics. The SG13G2 bitcell has its schematic and first sizes. The sizing step, the tile, the latch and the SG13G2 layout follow in later steps, and `signoff/pending` lists each of them.

## The bitcell

`puf_cell` is a 6T cell whose two cross-coupled inverters power up to a state set by their mismatch. A one is a cell that powers up with Q high.

| Port | Use |
|---|---|
| BL, BLB | bit lines, metal 2, running down the column |
| WL | word line, metal 3, through the cell centre |
| Q, QB | storage nodes, labelled on local interconnect so that benches can force them |
| VDD | supply rail, metal 1, through the cell centre over the n well |
| VSS | ground rails, metal 1, along the top and bottom edges |

| Device | W (um) | L (um) |
|---|---|---|
| pull-up, `sky130_fd_pr__pfet_01v8` | 0.42 | 0.15 |
| pull-down, `sky130_fd_pr__nfet_01v8` | 0.42 | 0.15 |
| access, `sky130_fd_pr__nfet_01v8` | 0.42 | 0.30 |

The sizes come from the hand analysis in `doc/sizing.md` and live in `sizes/sky130.tcl`, which the layout script reads.

The layout script `layout/sky130/puf_cell.tcl` draws one half of the cell and paints its copy turned 180 degrees about the cell centre. The two inverters are therefore identical by construction. A reflection about one axis would map one cross-coupling onto the other and short Q to QB. Both pull-ups share one p diffusion with the supply contact at the centre, and each n strip carries a pull-down and an access device. The cross-couplings pass on either side of the centre, and the word line runs through it.

The cell is a row cell without taps, 2.56 by 2.73 um, eight sites of the project's 0.32 um site `puf_site`. Rows place `puf_tap` (three sites) at both ends, which ties the n well band to VDD and the substrate to VSS. Rows stack by translation, not by mirroring, because the gate ends sit close to the top and bottom edges.

## Build and test

You need Magic, netgen, ngspice, xschem, KLayout, tclsh with tcllib and the `signoff` command on your PATH, and `PDK_ROOT` pointing at the process kits (`$PDK_ROOT/sky130A` and `$PDK_ROOT/ihp-sg13g2`).

    make         # netlists from xschem, GDS, LEF and Magic views from the layout scripts, under build/KIT/
    make test    # the tests in tests/, run by tests/all.tcl
    make kit     # fit the model and measure the mismatch of both kits, under build/kit/
    make noise   # size the noise at tt, ss_cold and ff_hot of both kits, under build/noise/
    make skew    # predict sigma_m, sigma_n, the cell classes and the FHD there, under build/skew/
    make compare # 400 noisy power-ups at 1 and 2 sigma_n against the prediction, outside CI
    make model   # compare the model with ngspice at every corner

`make test` runs `make kit noise skew` first.

`make lef` copies the built LEF into `lef/` after you change a layout. The sign-off holds the committed LEF to the built one.

## Sign-off

The project needs the `signoff` command, which judges what the project builds. Only a run whose last line is SIGNOFF PASS is signed off. Run

    signoff run signoff/puf_sky130.toml

The configuration includes the locked specification `signoff/puf_sky130.limits.toml`, and `signoff/pending` lists what is open and why. A run ends in SIGNOFF OPEN while rows stay on that list.

Figures of the extracted bitcell from `signoff run signoff/puf_sky130.toml` (its table is `build/signoff/puf_sky130/spec/table.md`):

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| hold SNM | at least 250 mV | 554 mV | 304 mV | tt, 125 C, 1.62 V, mismatch sample 18 |
| read SNM | at least 120 mV | 238 mV | 118 mV | tt, 125 C, 1.62 V, mismatch sample 1 |
| hold SNM, skewed corners | at least 250 mV | 485 mV | 235 mV | sf_hot, 1.62 V, sample 18 |
| read SNM, skewed corners | at least 120 mV | 191 mV | 71 mV | sf_hot, 1.62 V, sample 1 |
| hold leakage | at most 100 pA | 23.8 pA | 76 pA | tt, 27 C |
| cell area | at most 8 um2 | 6.99 um2 | 1.01 um2 | cell outline |
| Q against QB capacitance | at most 1 % | 0 % | 1 % | extracted netlist |
| device size mismatch | at most 0 | 0 | | extracted netlist |
| written state back after the switch-off sequence (own row) | at most 0 | 0 | | tt, ss_cold, ff_hot, 20 samples each |
| shift of V(Q) - V(QB) at the next ramp by the written state (own row) | at most 100 uV | 5.07 uV | 95 uV | tt, sample 12 |
| common charge left on Q and QB 1 us after the pulse (own row, printed only) | none | 91 mV below VSS | | largest of 60 samples |

The read SNM at the skewed corners is the tightest row. Outside the specification's points, 20 mismatch samples of the schematic at sf_hot, 1.98 V and 125 C gave 142 mV (`signoff sim signoff/puf_sky130.toml butterfly --corner sf_hot --schematic`).

The rows marked "own row" are the project's, in `signoff/puf_sky130.toml`. They prove the switch-off sequence of `doc/poweroff.md`, which a user must follow so that a short power-off does not bring back written data instead of the fingerprint.

The same run passes drc, lvs of `puf_cell`, pex, lef, the lock and the four planted faults below. The tile's rows are not measured yet. lvs of `puf_tap` stays open on a `tool:` row, because signoff's lvs refuses a cell without devices. `tests/tap.test` stands in for it.

`.ci/run` on a clean clone, on two cores with an empty HOME, took 11 min 36 s in all. The build, `make kit noise skew` and the tests took about 7 min 30 s of it, and `signoff run signoff/puf_sky130.toml` 240 s, of which the spec rows took 104 s and the planted faults 136 s.

| Fault | Patch | Must fail |
|---|---|---|
| spacing cut, n strip 50 nm too near the n well | `tests/faults/spacing_cut.patch` | drc |
| Q shorted to BL | `tests/faults/storage_short.patch` | lvs of puf_cell |
| extra metal 1 on Q only | `tests/faults/storage_metal.patch` | storage_c_symmetry |
| switch-off sequence without its word line pulse | `tests/faults/poweroff_no_pulse.patch` | poweroff_restored |

## The model

`bin/moot kit` fits square-law Vth, beta and lambda of each bitcell device to the kit's models at every process and temperature of the locked limits. `bin/moot model` evaluates the thesis's model of chapter 4 at each corner and prints it against an ngspice butterfly of the schematic cell: hold SNM, PSNM, trip points and the critical points A to D. `doc/model.md` is its guide, with the fit method and every figure.

| Kit | Hold SNM at tt, model / ngspice | Worst ratio of hold SNM and PSNM over the other corners |
|---|---|---|
| SKY130, 1.8 V, 27 C | 716.5 / 721.6 mV | 0.936 (PSNM at ff_hot) |
| SG13G2, 1.2 V, 27 C | 494.1 / 485.2 mV | 0.887 (PSNM at ff_hot) |

The figures come from `bin/moot model --kit sky130` and `bin/moot model --kit ihp-sg13g2`. At ss_cold the model has no prediction on either kit, because the fitted Vtn + |Vtp| exceeds the corner's supply. `doc/model.md` gives that miss with its figures.

`bin/moot kit` also measures 200 mismatch pairs at each drawn size and a grid around it. The pull-down pair differs by 86.4 mV rms on SKY130 and 28.5 mV on SG13G2 (`make kit`). `bin/moot noise` finds each corner's decision window from a noiseless power-up and sizes the storage-node noise sources there from `.noise`, and `doc/noise.md` is its guide. `bin/moot skew` predicts sigma_m, sigma_n, the fully-skewed mismatch, the cell classes, the ones fraction and the FHD, and `bin/moot flips` checks sigma_n against noisy power-ups, within 11 % at tt and ff_hot of both kits but about 3 times off at ss_cold (`doc/skew.md`, from `make compare`).

## Benches

| Bench | What it does | Figures |
|---|---|---|
| butterfly | forces Q and reads QB, then the reverse, in hold and in read. `benches/butterfly_post.tcl` takes the largest square in each eye and the PUF static noise margin of the thesis (section 4.3.2), with the geometry of `moot/butterfly.tcl` that the model shares. `bin/moot model` runs the same deck on both kits | hold_snm_mv, read_snm_mv, psnm_mv |
| leakage | operating point of a cell in each stored state, bit lines at VDD, word line at VSS | hold_pa |
| symmetry | reads the extracted netlist and compares Q with QB and each device with its rotated partner | storage_c_mismatch_pct, size_mismatch_count |
| poweroff | powers up, writes 0 and then 1, switches off with the word line pulse and wait of `doc/poweroff.md`, and powers up again | restored, memory_uv, residual_mv, changed |

## Files

| Path | Holds |
|---|---|
| `bin/moot`, `moot/` | the command line and the Tcl package: kit fit, mismatch, model, butterfly geometry, comparison, power-ups, noise sizing and start-up statistics |
| `xschem/sky130/`, `xschem/sg13g2/` | schematics of the bitcell and the tap, and of the SG13G2 bitcell |
| `layout/sky130/` | Magic Tcl drawing scripts |
| `sizes/sky130.tcl`, `sizes/sg13g2.tcl` | device sizes |
| `benches/` | the butterfly deck and its post script, shared by the kits |
| `benches/sky130/` | the other SKY130 decks and the symmetry command |
| `signoff/` | configuration, locked specification and pending list |
| `lef/` | committed LEF of the cells and the row site |
| `tests/` | tcltest files, `cases/` written here, `faults/` patches |
| `doc/` | sizing analysis, model, noise and start-up guides, switch-off sequence and design review table |
