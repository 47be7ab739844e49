# MOOT

MOOT (Mismatch-Ordered Onset Tool) sizes power-up-fingerprint SRAM. It turns the analytical start-up model of the 6T cell from *Modeling SRAM Start-up Characteristics For Physical Unclonable Functions* (chapter 4) into device sizes, and proves them on a fingerprint bitcell, its 8x8 tile and a StrongARM bit line latch, on SKY130 and SG13G2, over -40 to 125 C.

This release holds the SKY130 bitcell `puf_cell`, its tap `puf_tap` and the fingerprint tile `puf_tile8` from schematic to a signed-off layout, the SG13G2 bitcell, tap and tile from schematic to a layout signed off but for the bitcell's area, the SKY130 bit line latch `sense_latch` from schematic to a signed-off layout, and the first parts of the tool: `bin/moot` fits the square-law model to both kits and compares it with ngspice, measures the devices' mismatch, sizes the storage-node noise of the power-up benches, and predicts the start-up statistics. `bin/moot latch` sizes the StrongARM bit line latch from its model and sets it against ngspice (`doc/latch.md`). The tile's noisy power-up benches give the FHD between power-ups. Every power-up deck steps across each cell's snap in steps shorter than its regeneration time constant, and every state that a bench reports is proved against that step (`doc/step.md`). The sizing step of the bitcell and the SG13G2 latch follow in later steps, and `signoff/pending` lists each of them.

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

The cell is a row cell without taps, 2.56 by 2.73 um, eight sites of the project's 0.32 um site `puf_site`. Rows place `puf_tap` (three sites) at both ends, which ties the n well band to VDD and the substrate to VSS. Rows stack by translation, not by mirroring, because the gate ends sit close to the top and bottom edges. The ground contacts of the cell and the tap sit 0.175 um inside the top and bottom edges, so that the rows above and below keep their spacing to them.

## The tile

`puf_tile8` is the fingerprint tile that you place: eight rows, each of a `puf_tap`, eight `puf_cell` and a `puf_tap`, 70 sites wide, stacked by translation. Cell `x<row>_<column>` sits in that row and column, row 0 at the bottom and column 0 at the left. The layout script `layout/sky130/puf_tile8.tcl` places the signed-off cells and taps and never redraws them. It adds only the word line metal across the taps and the supply straps.

| Port | Layer and place | Use |
|---|---|---|
| BL[0:7], BLB[0:7] | metal 2, top and bottom edges | bit lines of columns 0 to 7 |
| WL[0:7] | metal 3, left and right edges | word lines of rows 0 to 7 |
| VDD | metal 2 strap over the left taps | supply, joined to every row's centre rail |
| VSS | metal 2 strap over the right taps | ground, joined to every row's edge rails |

The tile is 22.40 by 21.84 um, 489.22 um2. It meets the kit's density rules as drawn, without fill, in signoff's drc with density on. Keep the word lines at VSS and both bit lines at VDD while VDD ramps, as the powerup bench does. Read a row by charging its bit lines to VDD, leaving them, and opening its word line: BL falls for a zero and BLB for a one.

## The SG13G2 bitcell

The SG13G2 `puf_cell` keeps the SKY130 cell's topology and construction, with `sg13_lv_pmos` and `sg13_lv_nmos` devices of 0.30 by 0.13 um from `sizes/sg13g2.tcl`. Its script `layout/sg13g2/puf_cell.tcl` draws one half and paints its copy turned 180 degrees about the centre with the helpers of `layout/common/draw.tcl`, which both kits share. SG13G2 has no local interconnect, so Q and QB are wired on Metal1 and the other lines sit higher.

| Port | Layer | Use |
|---|---|---|
| BL, BLB | Metal3 | bit lines, running down the column |
| WL | Metal2 | word line, a band through the cell centre |
| Q, QB | Metal1 | storage nodes |
| VDD | Metal4 | supply rail through the cell centre |
| VSS | Metal4 | ground rails along the top and bottom edges |

The outline is 2.00 by 2.40 um, four sites of the kit's 0.50 um `puf_site`. `doc/floorplan_sg13g2.md` counts it from the kit's rules. Rows place `puf_tap` at both ends, 1.50 um wide and drawn by `layout/common/puf_tap.tcl`, the tap script of both kits, from the tap part of each kit's `bitcell_geometry.tcl`.

Figures of the extracted SG13G2 bitcell from `signoff run signoff/puf_sg13g2.toml`, in the CI run of the commit that brought it:

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| hold SNM | at least 150 mV | 402 mV | 252 mV | tt, 125 C, 1.08 V, mismatch sample 6 |
| read SNM | at least 80 mV | 157 mV | 77 mV | tt, 125 C, 1.08 V, mismatch sample 7 |
| hold SNM, skewed corners | at least 150 mV | 390 mV | 240 mV | fs_hot, 1.08 V, sample 6 |
| read SNM, skewed corners | at least 80 mV | 129 mV | 49 mV | fs_hot, 1.08 V, sample 7 |
| hold leakage | at most 100 pA | 34.3 pA | 66 pA | tt, 27 C |
| cell area | at most 5 um2 | 5.35 um2, missed | | bounding box of `puf_cell` |
| Q against QB capacitance | at most 1 % | 0 % | 1 % | extracted netlist |
| device size mismatch | at most 0 | 0 | | extracted netlist |
| written state back after the switch-off sequence (own row) | at most 0 | 0 | | tt, ss_cold, ff_hot, 20 samples each |
| shift of V(Q) - V(QB) at the next ramp by the written state (own row) | at most 100 uV | 3.3 uV | 97 uV | ss_cold, sample 9 |

The cell area misses. signoff measures the bounding box, and the n strips cross the side edges by 0.07 um and the gate ends the top and bottom edges by 0.05 um, so the box is 2.14 by 2.50 um against the 2.00 by 2.40 um outline. The section on area of `doc/floorplan_sg13g2.md` counts every way of placing the word line contact and of meeting the next row's gate ends, and finds no floor plan of this topology within 5 um2, the nearest 0.04 um too wide. A third attempt counted the thin cell, with every gate in one direction and an n strip along each of two opposite edges (`doc/floorplan_sg13g2.md`, The thin cell). With its gates along the row its well needs a tie of its own, 5.63 um2, and turned a quarter the pSD around its pull-ups keeps them inside the box, 5.06 um2, both before the cross-coupling is wired. The row stays on `signoff/pending` with its figure and the three attempts, and the tile uses the present cell. The tile's rows are in The SG13G2 tile below.

| Fault | Patch | Must fail | Caught by |
|---|---|---|---|
| the n well grown 50 nm towards the n strips | `tests/faults/sg13g2_spacing_cut.patch` | drc | NW.d in `puf_cell` |
| Q shorted to BL by Metal1 | `tests/faults/sg13g2_storage_short.patch` | lvs of puf_cell | ports BL and Q shorted |
| extra Metal1 on Q only | `tests/faults/sg13g2_storage_metal.patch` | storage_c_symmetry | 4.01 % |
| switch-off sequence without its word line pulse | `tests/faults/poweroff_no_pulse.patch`, shared with SKY130 | poweroff_restored_cold, ss_cold | 1, in all 20 samples |

### The SG13G2 tile

The SG13G2 `puf_tile8` is placed as the SKY130 tile is, eight rows of a `puf_tap`, eight `puf_cell` and a `puf_tap` stacked by translation, by `layout/sg13g2/puf_tile8.tcl` with the helpers that both tile scripts share (`layout/common/tile.tcl`). Its schematic comes from the same generator, `xschem/make_tile.tcl sg13g2`. The kit's full deck holds the tile to global densities that the 19.0 by 19.2 um array misses, so the array sits in a margin of fill 8.5 um wide and the tile is 36.0 by 36.2 um (`doc/floorplan_sg13g2.md`, The tile).

| Port | Layer and place | Use |
|---|---|---|
| BL[0:7], BLB[0:7] | Metal3, top and bottom edges | bit lines of columns 0 to 7 |
| WL[0:7] | Metal2, left and right edges | word lines of rows 0 to 7 |
| VDD | Metal5 strap over the left taps | supply, joined to every row's centre rail |
| VSS | Metal5 strap over the right taps | ground, joined to every row's edge rails |

CI signs the tile off in layout, drc with density, lvs, pex and lef, and by the SKY130 tile's benches, shared in `benches/` and given `--kit ihp-sg13g2`: powerup, pattern, powerup_noise with five power-ups a sample, and ramp_trend. Figures of the extracted tile from `signoff run signoff/puf_sg13g2.toml` in the two-core `.ci/run` of the Budget section:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ones fraction, mean of 20 samples | 0.45 to 0.55 | 0.502 | 0.501 | 0.503 |
| ones fraction of one sample, least to greatest | | 0.344 to 0.609 | 0.359 to 0.578 | 0.391 to 0.609 |
| pattern errors | 0 | 0 | 0 | 0 |
| largest storage node voltage at the ramp start (own row) | at most 0.1 mV | 0 | 0 | 0 |
| cells unresolved when the ramp stops (own row) | 0 | 0 | 0 | 0 |
| bit line read against the storage nodes (own row) | 0 | 0 | 0 | 0 |
| largest step growth (own row) | at most 0.5 | 0.125 | 0.123 | 0.213 |
| FHD between power-ups, larger of 2 samples of 5 | at most 10 % at tt, 15 % at ss_cold and ff_hot | 8.20 % | 5.08 % | 5.86 % |
| largest step growth of the noisy power-ups (own row) | at most 0.5 | 0.099 | 0.106 | 0.085 |
| FHD at the 1 us and 100 us ramps, larger of 2 samples (stretch) | printed only | 6.25 % and 6.25 % | | |
| largest step growth of the trend's power-ups (own row) | at most 0.5 | 0.128 | | |

The FHD at tt is the thinnest margin of the project, 1.8 % inside the limit in CI. Over the 12 tiles of `make compare`, six power-ups each, it ran from 2.8 to 10.3 % at tt, and one tile of the 12 lay above 10 % (`doc/skew.md`), so the specification's two samples pass where a larger draw would show a tile over the limit. Three noisy power-ups a sample would leave the FHD at tt a margin of only one to three times its spread over the pairs of its sample, so this kit keeps five (Budget).

| Fault | Patch | Must fail | Caught by |
|---|---|---|---|
| Q-side pull-up of the cell drawn 0.34 um wide instead of 0.30 um | `tests/faults/sg13g2_pullup_widened.patch` | ones_fraction_tt, tt | 0.613 |

The widened pull-up moves the ones fraction at tt from 0.502 to 0.613, the mean of 20 samples, 0.063 past the band, 4.5 times the sampling sigma. A probe of 0.32 um had moved it only to 0.557, 0.007 past the band, so the patch widens by 0.04 um.

Moving the benches out of `benches/sky130/` moved no SKY130 figure. `signoff sim signoff/puf_sky130.toml powerup --corner ss_cold --samples 2` on the commit before the move and on the tree that moved them wrote byte-identical records of every storage node of the extracted tile, so all 64 states of both samples are equal.

### Which LVS runs where

| Tool | Run by | Cells | Result |
|---|---|---|---|
| signoff's lvs, Magic extraction and netgen | `signoff run` of each configuration | `puf_cell` and `puf_tile8` of both kits | match |
| signoff's lvs | the same runs | `puf_tap` of both kits | refused, "the schematic holds no device", a `tool:` row on `signoff/pending` |
| the kit's KLayout LVS deck (`libs.tech/klayout/tech/lvs/run_lvs.py`) | `make klayout-lvs`, part of `make` and so of CI | `puf_row`, the SG13G2 `puf_cell` between two `puf_tap` | match |

The KLayout deck checks the row, not the bare cell, because the bare cell has no tap and its bodies would float. The row's schematic is the bitcell's, since the taps hold no devices, so the match also proves that the taps tie every body to VDD or VSS, which stands in for the refused lvs of the SG13G2 tap. On SKY130 `tests/tap.test` stands in for it. `make klayout-lvs` reads only the deck's printed verdict, because the deck exits 0 on a mismatch as well.

## The latch

`sense_latch` reads a bit line pair that is precharged to VDD. It is a StrongARM latch: an n input pair on a tail that CLK switches, a cross-coupled n pair on the input pair's drains, a cross-coupled p pair to VDD, four p switches that hold both output nodes and both drains at VDD while CLK is low, and an inverter on each output node. OUTP goes high when INP is above INN as CLK rises.

| Port | Layer and place | Use |
|---|---|---|
| CLK | metal 3, risers at both ends, joined inside | low resets the latch, the rising edge decides |
| INP, INN | metal 2, left and right edges | bit line inputs, gates of the input pair |
| OUTP, OUTN | metal 1, the inverters at the left and right ends | low through reset, one of them high after the decision |
| VDD | metal 1 rail along the top edge | supply, and the well through the tap strip under it |
| VSS | metal 1 rail along the bottom edge | ground, and the substrate through the tap strip under it |

| Device | Model | W a finger (um) | L (um) | Fingers |
|---|---|---|---|---|
| input pair, INP and INN | `sky130_fd_pr__nfet_01v8` | 2.0 | 0.3 | 4 each |
| tail | `sky130_fd_pr__nfet_01v8` | 1.0 | 0.15 | 4 |
| cross-coupled n pair | `sky130_fd_pr__nfet_01v8` | 2.0 | 0.3 | 2 each |
| cross-coupled p pair | `sky130_fd_pr__pfet_01v8` | 2.0 | 0.15 | 2 each |
| reset switches, four | `sky130_fd_pr__pfet_01v8` | 0.42 | 0.15 | 1 each |
| output inverters, n and p | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` | 0.42 and 0.84 | 0.15 | 1 |

`bin/moot latch` sizes `sense_latch`, the StrongARM latch that reads a bit line pair. It fits the square law, its body effect and capacitances to every device geometry the latch may draw at each corner of `signoff/latch_sky130.limits.toml`, measures their mismatch, and predicts the offset sigma and, from the latch's node equations in time, the decision time at 50 mV. Its search took the smallest gate area that meets both rows at every corner with a margin on the time, and wrote `sizes/sky130_latch.tcl` with the bit line load of the extracted tile. `doc/latch.md` is the guide, with the predicted figures against the tool's own ngspice runs of a schematic netlist at every corner. `make latch` runs those outside CI.

The sizes live in `sizes/sky130_latch.tcl`. The schematic `xschem/sky130/sense_latch.sch` takes them through `tcleval`, since `xschem/sky130/xschemrc` reads the file, the layout script reads them too, and the benches take the bit line load `latch(load_ff)` from `build/sky130/latch_load.spice`, which `make` writes from the same file. New sizes need only `make`. The layout draws widths and lengths on a 10 nm grid, lengths from 0.15 um and any finger count from 1, and `tests/sense_latch.test` cases sense_latch-8.1 hold three other sets of sizes to Magic's full rules. The load of 7.3 fF is the bit line of the extracted tile, as the sizes file says.

To read a pair, hold CLK low while the bit lines precharge and develop their difference, then leave them floating and raise CLK. One output rises within the decision time below and the other stays low. Drop CLK to reset the latch before the next read. The benches release the lines 0.5 ns before a clock edge of 50 ps.

The layout script `layout/sky130/sense_latch.tcl` draws the block with the floor plan that both kits are to share, `layout/common/sense_latch.tcl`, the row helpers of `layout/common/mos_rows.tcl` and `layout/common/latch_rows.tcl`, and the kit's layers and rules in `layout/sky130/latch_geometry.tcl`. The block is its own mirror about its vertical axis with every p net and its n partner exchanged. From the bottom, a substrate tap strip under the VSS rail, the tail, the input pair, the cross-coupled n pair, the reset switches, the cross-coupled p pair and a well tap strip under the VDD rail. The input pair and the cross-coupled p pair are islands of one INP and one INN finger (latch_n and latch_p gates) about a shared tail (VDD) column, the cross-coupled n pair islands of one finger, so all three pairs are interdigitated, ABAB. Every matched row ends in a dummy finger butted to a tap on each side, all its terminals on the tap, and leaves a wider gap on the axis. The gate straps and drain tracks of a pair are twisted: a net runs on one line left of the axis and on the other right of it, and the two cross on the axis, the n net on a jumper. The inverters stand at the ends, OUTP on the left. The block is 15.80 by 19.795 um, the size in its LEF. The drawn layers reach 0.01 um past each side and 0.055 um below the bottom edge, so the layout's bounding box, the sign-off's area, is 314.03 um2.

The symmetry is what holds the offset without mismatch. The first floor plan, with common-centroid ABBA rows and each pair's straps on opposite sides of its row, gave -9.5 mV on the extracted latch at tt (`doc/design_review.rst`, R11.1). On the mirrored layout, a coupling of CLK to drain_p 0.035 fF above that to drain_n alone moved the offset by 2.1 mV.

The two benches share `benches/latch_bench.spice`: the latch, a load of `load_ff` on each input, switches that charge the loads to VDD and to VDD less the difference until 0.5 ns, and the clock. `latch_decide` decides at 50 mV of each sign, each after reset, and prints `errors` and `time_ps`, from CLK at 50 % to the rising output at 90 % of the supply, the slower sign. `latch_offset` bisects the difference in one run, each trial set by alterparam and run after reset, from 100 mV of each sign to an interval of 0.1 mV, and prints `offset_mv`, where the decision flips. A trial near the flip that has not resolved 4 ns after the edge runs again to 16 ns, because at ss_cold the latch needs more than 5 ns at 0.5 mV.

Both decks step by `benches/latch_step.spice`, gear with a largest step of 1 ps and trtol = 1. The shortest e-folding time of V(latch_p) - V(latch_n) on the extracted latch, with 1 mV planted and steps of 0.1 ps, is 47 ps at ff_hot, 67 ps at tt, 85 and 88 ps at sf_hot and fs_hot and 119 ps at ss_cold, from probe runs outside the project. `tests/sense_latch.test` proves the step by halving on the schematic latch: cases sense_latch-7.1 run `latch_decide` at the five corners at the bench's step and at half the largest step with an eighth of trtol, and no decision changes while the times move by 0.02 % at most. Case sense_latch-7.2 runs the trim search of one mismatch draw (seed 1) at tt both ways, and the offsets, 20.166 and 20.068 mV, agree to the search's 0.1 mV. The two searches differ only in their last trial, which fell within microvolts of the flip. In probe runs, steps of 0.25 and 0.1 ps gave 20.166 mV, as the bench's step does. The same halving on the extracted latch, in probe runs, changed no decision at any corner, moved the decision times by 0.05 % at most, and left the trim search of seed 1 at 34.912 mV with every trial alike.

Figures of the extracted latch from `signoff run signoff/latch_sky130.toml -j 2` after `make all` on the tree of the last landing, 0d539f2, whose table is `build/signoff/latch_sky130/spec/table.md`. It ended SIGNOFF PASS in 3 min 21 s, 6.5 CPU-minutes. CI runs the same command without `-j 2`.

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| wrong decisions at 50 mV of either sign | at most 0 | 0 | | every corner |
| decision time, slower sign (stretch) | at most 300 ps | 383.4 ps, missed | -83.4 ps | ss_cold. tt 254.5 ps, ff_hot 216.7 ps, sf_hot 323.8 ps, fs_hot 336.8 ps |
| offset sigma over 30 samples (stretch) | at most 8 mV | 6.61 mV, met | 1.39 mV | tt. Mean -0.14 mV, from -19.09 to 11.08 mV |
| offset without mismatch (own row) | -2 to 2 mV | -0.44 mV | 1.56 mV | tt, ff_hot, sf_hot and fs_hot. ss_cold -0.34 mV |
| area | | 314.03 um2 | | bounding box |

The same run passes drc in the kit's KLayout deck and Magic's full rules, lvs with sizes (15 devices and 7 ports), pex (58.6 fF of wiring), lef, rebuilt and the lock. The decision time misses its stretch limit at ss_cold, sf_hot and fs_hot. The tool's model and its schematic runs leave out the layout's wiring and use a deck of their own, and the latch guide, `doc/latch.md`, sets them against this run corner by corner. The offset row's own counterpart, `offset_systematic`, is the project's, in `signoff/latch_sky130.toml`, because `offset_sigma` is taken about the mean and does not see an offset that the layout adds to every sample.

## Build and test

You need Magic, netgen, ngspice, xschem, KLayout, tclsh with tcllib and the `signoff` command on your PATH, and `PDK_ROOT` pointing at the process kits (`$PDK_ROOT/sky130A` and `$PDK_ROOT/ihp-sg13g2`).

    make         # netlists from xschem, GDS, LEF and Magic views from the layout scripts, under build/KIT/,
                 # and the kit's KLayout LVS of the SG13G2 row (make klayout-lvs)
    make test    # the tests in tests/, run by tests/all.tcl in two groups at once
    make kit     # fit the model and measure the mismatch of both kits, under build/kit/
    make noise   # size the noise at tt, ss_cold and ff_hot of both kits, and at tt for the trend's 100 us ramp, under build/noise/
    make skew    # predict sigma_m, sigma_n, the cell classes and the FHD there, under build/skew/
    make noise-check # the trip-point check of the sized noise at tt, ss_cold and ff_hot of both kits, outside CI
    make compare # 400 noisy power-ups at 1 and 2 sigma_n, and the FHD of 12 tiles of each kit, against the prediction, outside CI
    make compare-tiles # the tile part of make compare alone
    make model   # compare the model with ngspice at every corner
    make budget  # time one noiseless and one noisy tile power-up of each kit, outside CI
    make regen   # the cell's regeneration time constant against the bench step, outside CI

`make test` runs `make kit noise skew` first. Give make two jobs to keep two cores busy, as `.ci/run` does with `make -j2 all` and `make -j2 test`. Each kit's fit, and each kit's noise sizing and prediction at each corner, is a target of its own, such as `kit.sky130`, `noise.ihp-sg13g2.ss_cold` or `skew.sky130.tt`, and make runs two of them side by side. They write the same files as the targets run one after another.

`make test` runs the test files in two groups at once with `tclsh tests/all.tcl -split LIST`. The first group is the files of `TEST_GROUP` in the Makefile, today `skew.test`, whose flips take one ngspice run at a time, 456 s of one core, and `latch.test`, about 250 s, and the second every other file, about as long. Each line of the output starts with its group's number in brackets, and each group ends with its verdict. A group judges the listed misses of `tests/misses.txt` that belong to its files, a miss belonging to the file its name starts with, and the second group also judges a miss whose file is gone. A new failure, a listed miss that passes or does not run, or a test file that stops with an error fails its group, and either group failing fails `make test` after both have reported. `tclsh tests/all.tcl` alone runs every file in one process, and `-files LIST` or `-except LIST` runs one group.

Two tests are short forms of longer runs outside CI. Each runs at tt and at ss_cold, the corner of two faults found here, the fixed noise grid that put the ss_cold decision between grid points (design review, finding 9) and the step across the snap that flipped ss_cold cells whatever their offset (finding 13).

| Test in `make test` | Runs at | The long form, outside CI |
|---|---|---|
| trip-point check of the sized noise, `tests/noise.test` case noise-4.1 | tt and ss_cold of both kits | `make noise-check`, case noise-4.4, at tt, ss_cold and ff_hot of both kits |
| flips at the predicted sigma_n, `tests/skew.test` cases skew-8 | 100 power-ups at 1 sigma_n, at tt and ss_cold of both kits | `make compare`, 400 power-ups at 1 and 2 sigma_n, at tt, ss_cold and ff_hot of both kits |

The trip-point check ran at ff_hot too until it moved to `make noise-check`. No other test repeats at ff_hot what a longer run covers. Case tile-6.1 halves the tile's steps at tt, ss_cold and ff_hot, and is the only proof of the power-up step at ff_hot. The cases compare-2 hold the model to ngspice at each of the five corners, which `make model` prints but does not judge.

`make lef` copies the built LEF into `lef/` after you change a layout. The sign-off holds the committed LEF to the built one.

## Sign-off

The project needs the `signoff` command, which judges what the project builds. Only a run whose last line is SIGNOFF PASS is signed off. Run

    signoff run signoff/puf_sky130.toml
    signoff run signoff/puf_sg13g2.toml
    signoff run signoff/latch_sky130.toml

Each configuration includes its locked specification, `signoff/puf_sky130.limits.toml`, `signoff/puf_sg13g2.limits.toml` or `signoff/latch_sky130.limits.toml`, and `signoff/pending` lists what is open and why. A run ends in SIGNOFF OPEN while rows stay on that list. The SG13G2 figures are in the section on its bitcell above, and the latch's in The latch.

Figures of the extracted bitcell and tile from `signoff run signoff/puf_sky130.toml` in the two-core `.ci/run` of the Budget section, on a clean clone of the commit that brought the noise tables and the faults at one corner (its table is `build/signoff/puf_sky130/spec/table.md`):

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
| ones fraction of the tile | 0.45 to 0.55 | 0.510 | 0.040 | tt and ss_cold, mean of 20 samples each (ff_hot 0.498) |
| bits read wrong, checkerboard and inverse | at most 0 | 0 | | tt, ss_cold, ff_hot |
| written state back after the switch-off sequence (own row) | at most 0 | 0 | | tt, ss_cold, ff_hot, 20 samples each |
| the same at ss_cold, the corner of the `poweroff_no_pulse` fault (own row) | at most 0 | 0 | | ss_cold, 20 samples |
| shift of V(Q) - V(QB) at the next ramp by the written state (own row) | at most 100 uV | 4.49 uV | 95.5 uV | tt, sample 12 |
| common charge left on Q and QB 1 us after the pulse (own row, printed only) | none | 91 mV below VSS | | largest of 60 samples |
| largest storage node voltage of the tile at the ramp start (own row) | at most 0.1 mV | 1.5e-14 mV | 0.1 mV | ff_hot, sample 16 |
| cells of the tile not resolved when the ramp stops (own row) | at most 0 | 0 | | tt, ss_cold, ff_hot, 20 samples each |
| cells whose bit line read differs from their storage nodes (own row) | at most 0 | 0 | | tt, ss_cold, ff_hot, 20 samples each |
| step growth of the tile's power-ups (own row) | at most 0.5 | 0.249 | 0.251 | ff_hot, sample 17 |
| ones fraction at tt, the corner of the `pullup_widened` fault (own row) | 0.45 to 0.55 | 0.510 | 0.040 | tt, mean of 20 samples |
| FHD between noisy power-ups, tt | at most 10 % | 1.56 % | 8.4 % | sample 1 of 2, three power-ups a sample |
| FHD between noisy power-ups, ss_cold and ff_hot | at most 15 % | 3.91 % | 11.1 % | ss_cold, sample 1 |
| step growth of the noisy power-ups (own row) | at most 0.5 | 0.148 | 0.352 | ss_cold, sample 1 |
| FHD at a 1 us ramp, tt (printed only) | none | 0 % and 3.13 % | | samples 1 and 2 |
| FHD at a 100 us ramp, tt (printed only) | none | 1.56 % and 0 % | | samples 1 and 2 |
| step growth of the 1 us and 100 us power-ups (own row) | at most 0.5 | 0.168 | 0.332 | tt, sample 1 |

The read SNM at the skewed corners is the tightest row of the bitcell. Outside the specification's points, 20 mismatch samples of the schematic at sf_hot, 1.98 V and 125 C gave 142 mV (`signoff sim signoff/puf_sky130.toml butterfly --corner sf_hot --schematic`). The ones fraction lies 2.9 times the sampling sigma of 0.014 that 1280 cells give inside the band's upper edge at tt and ss_cold. Before the power-up step of `doc/step.md`, about a third of the cells at ss_cold took a state that the integrator's time points decided, not their mismatch (`doc/design_review.rst`, R5.3 and R8.1), and the ss_cold FHD read 22.7 %. The step growth rows show every step of every tile power-up at under half the cell's local e-folding time.

The rows marked "own row" are the project's, in `signoff/puf_sky130.toml`. The switch-off rows prove the sequence of `doc/poweroff.md`, which a user must follow so that a short power-off does not bring back written data instead of the fingerprint. The tile rows come from the same `powerup` runs as the ones fraction and prove what it relies on: a start from 0 V, every cell resolved before VDD steps, and a bit line read that agrees with the storage nodes.

The powerup bench holds VDD at 85 % of the corner supply below 0 C and at 55 % above, the fixed step points closest past resolution that its `powerup_unresolved` row allows. The slowest cell reaches 90 % of the supply at 1.296 V against a hold of 1.377 V at ss_cold (sample 10), at 0.795 V against 0.990 V at tt (sample 8) and at 0.506 V against 1.089 V at ff_hot (sample 10), from the storage nodes that the bench recorded in the trial run of the Budget section, whose benches are those of this release.

The same run passes drc, lvs of `puf_cell` and `puf_tile8`, pex, lef, the lock and the five planted faults below. lvs of `puf_tap` stays open on a `tool:` row, because signoff's lvs refuses a cell without devices. `tests/tap.test` stands in for it. Every row of the SKY130 specification is met.

| Fault | Patch | Must fail | Caught by |
|---|---|---|---|
| the bitcell's n well grown 50 nm towards its n strips | `tests/faults/spacing_cut.patch` | drc | diff/tap.9 in `puf_cell` |
| Q shorted to BL | `tests/faults/storage_short.patch` | lvs of puf_cell | ports BL and Q shorted |
| extra metal 1 on Q only | `tests/faults/storage_metal.patch` | storage_c_symmetry | 17.5 % |
| switch-off sequence without its word line pulse | `tests/faults/poweroff_no_pulse.patch` | poweroff_restored_cold, ss_cold | 1, in all 20 samples |
| Q-side pull-up of the cell drawn 0.45 um wide instead of 0.42 um | `tests/faults/pullup_widened.patch` | ones_fraction_tt, tt | 0.585 |

signoff runs a fault's row at every corner and sample of that row, one run at a time. So each fault that simulates points at an own row of the project that holds the same figure to the same limits at the one corner where the fault shows, and the specification's row keeps its three corners. The widened pull-up moves the ones fraction up, as it must, from 0.510 to 0.585 at tt, the mean of 20 samples, 0.035 past the band and 2.5 times the sampling sigma of 0.014. It moved ss_cold further, to 0.627, in the signoff runs before this release, where the fault ran at all three corners, and ff_hot less, to 0.523, where the wider pull-up counts for less. Without its word line pulse the switch-off sequence brings the written state back in every sample at ss_cold, where leakage, which would also clear it, is least. The spec phase ran each of the 60 power-ups and the 60 switch-off runs once: the rows at one corner read the runs of their rows of three corners.

## Budget

CI must end within 60 minutes, and the plan holds it to 50 on two cores. `.ci/run` builds and tests with two make jobs, then signs off both configurations side by side, each with as many jobs as the machine has cores, then pools the tiles' FHD against the model. The CI host's recorded time of each landing is the budget figure, and a two-core run here is the local check, since the host has run from 0.86 to 1.6 times the two-core time of the machine that measured it.

| Run | Build and tests | `signoff/puf_sky130.toml`: spec, faults | `signoff/puf_sg13g2.toml`: spec, faults | In all |
|---|---|---|---|---|
| the CI host, landing of the previous release | | | | 3899 s |
| the previous release, two cores here, the review's measurement | 12 min | 3419 s: 2214 s, 1205 s | 1264 s: 461 s, 802 s, the tile's power-up rows not in it | 68 min 54 s |
| this release, two cores here (`taskset -c 0,1`) | 898 s | 2722 s: 2319 s, 402 s | 3245 s: 2938 s, 307 s | 69 min 6 s |
| this release, all eight cores here | 890 s | 1152 s: 938 s, 213 s | 1405 s: 1152 s, 252 s | 38 min 18 s |

The runs of this release are `.ci/run` on clean clones beside a copy of `shared/`, with an empty HOME, both while other work held about four of the machine's eight cores. The two-core run is of the tree that added the SG13G2 tile's power-up rows and their fault. It ended in SIGNOFF FAIL for SG13G2 only because the pending list still named the tile rows that the run met, which the next commit took off. The all-core run is of that commit and passed. The CI host has not run this release yet.

The SG13G2 tile's power-up rows, 60 noiseless and 10 noisy power-ups and the trend, and its widened pull-up, joined CI in this release, and the two-core time stayed where it was. Each of these changes carries a share of that, measured as this section's tables give:

| Change | What it saves |
|---|---|
| each fault that simulates points at an own row of one corner (README, Sign-off) | `pullup_widened` runs 20 power-ups at tt instead of 60 at three corners, `poweroff_no_pulse` 20 switch-off runs instead of 60. SKY130's faults took 402 s against 1205 s, and SG13G2's, with its new fault, 307 s against 802 s |
| the unit noise drawn from tables, without `trrandom`'s breakpoint at every draw (`doc/step.md`, Noisy power-ups) | 19 to 26 % of each noisy deck's CPU |
| the trend's 100 us power-ups at their own NT of 100 ns (`doc/noise.md`) | about three quarters of a trend sample |
| three noisy power-ups a SKY130 sample instead of five | two fifths of SKY130's noisy runs. Every FHD figure of that kit kept a margin to its limit of at least 8.9 times its spread over the pairs of its sample in a run of five power-ups. SG13G2 keeps five, whose margin at tt was 1.1 and 2.8 times its spread in that run |
| both cores through build and tests, and the trip-point short form at tt and ss_cold (Build and test) | build and tests in 778 to 782 s against 979 to 1117 s, in runs taken in turn |

In the two-core run each signoff run's own simulations took these sums of wall seconds, with four runs sharing the two cores, so about twice their CPU:

| Bench | Runs | SKY130 | SG13G2 |
|---|---|---|---|
| powerup | 20 samples at tt, ss_cold and ff_hot | 2179 s, of which ss_cold 1502 s | 2664 s |
| powerup_noise | 2 samples at 3 corners, 3 and 5 power-ups | 1281 s | 2284 s |
| ramp_trend | 2 samples of 4 power-ups | 534 s | 311 s |
| poweroff | 20 samples at 3 corners | 320 s | 326 s |
| butterfly, pattern, leakage | | 307 s | 274 s |

So the two configurations hold about 39 and 49 CPU-minutes of simulation, build and tests about 30, and the faults, one run at a time, at most 7 and 5, 130 in all, 65 minutes of two cores against the 69 measured. The longest serial chain is the build and tests, then the SG13G2 sign-off, whose faults run one after another after its spec: 898 s and 3245 s of the 4146 s.

The whole plan adds the two latches. Their configurations are estimated at 8 CPU-minutes each, the plan's figure, and the latch tests at about 6. The sum comes to about 152 CPU-minutes, 76 minutes on two cores, against the 60 of the limit and the 50 of the plan: the gap is about 26 minutes on two cores, 52 CPU-minutes, and 16 minutes to the limit. The next levers, none of which cuts a row, sample or corner:

| Lever | Saves | Why not taken |
|---|---|---|
| trtol 0.25 in `moot::step` | about a tenth of every tile power-up's iterations, some 8 CPU-minutes | passes the test of `doc/step.md` at ss_cold on both kits, but needs the planted cases and the halving cases proved again |
| the second test group's files beside `skew.test` in a third process | the build and tests' serial chain, about 4 minutes | both cores are already busy through it |
| more than two cores for CI | half the wall time with four | not this project's choice |

## The model

`bin/moot kit` fits square-law Vth, beta and lambda of each bitcell device to the kit's models at every process and temperature of the locked limits. `bin/moot model` evaluates the thesis's model of chapter 4 at each corner and prints it against an ngspice butterfly of the schematic cell: hold SNM, PSNM, trip points and the critical points A to D. `doc/model.md` is its guide, with the fit method and every figure.

| Kit | Hold SNM at tt, model / ngspice | Worst ratio of hold SNM and PSNM over the other corners |
|---|---|---|
| SKY130, 1.8 V, 27 C | 716.5 / 721.6 mV | 0.936 (PSNM at ff_hot) |
| SG13G2, 1.2 V, 27 C | 494.1 / 485.2 mV | 0.887 (PSNM at ff_hot) |

The figures come from `bin/moot model --kit sky130` and `bin/moot model --kit ihp-sg13g2`. At ss_cold the model has no prediction on either kit, because the fitted Vtn + |Vtp| exceeds the corner's supply. `doc/model.md` gives that miss with its figures.

`bin/moot kit` also measures 200 mismatch pairs at each drawn size and a grid around it. The pull-down pair differs by 86.4 mV rms on SKY130 and 28.5 mV on SG13G2 (`make kit`). `bin/moot noise` finds each corner's decision window from a noiseless power-up and sizes the storage-node noise sources there from `.noise`, and `doc/noise.md` is its guide. `bin/moot skew` predicts sigma_m, sigma_n, the fully-skewed mismatch, the cell classes, the ones fraction and the FHD, and `bin/moot flips` checks sigma_n against noisy power-ups, within 11 % at tt, ss_cold and ff_hot of both kits (`doc/skew.md`, from `make compare`).

`bin/moot fhd` sets the tile's FHD over all pairs of noisy power-ups beside the model's arccos formula. Over 12 extracted tiles of 6 power-ups each, the bench gives 1.10 % against the model's 0.99 % at tt, 0.73 % against 1.19 % at ff_hot, and 1.09 % against 0.56 % at ss_cold (`doc/skew.md`, from `make compare`). The model's FHD is thus about 1.6 times high at ff_hot and 2 times low at ss_cold, while its sigma_n holds at both. After the signoff run, CI pools the four tiles that the run simulates at tt and ff_hot and fails when their FHD exceeds 1.414 times the model's, a bound that `doc/skew.md` derives.

## The power-up step

A power-up decides each cell's state as its cross-coupled pair snaps, and a step longer than the snap can land the cell in the other state. Every power-up deck therefore puts a monitor on each cell, a B source that copies V(Q) - V(QB) onto a capacitor of its own, and runs with trtol = 0.125 and chgtol = 1 pC, so that ngspice's truncation estimate follows each cell's growing difference and holds the steps short as it snaps. `doc/step.md` is the guide.

`bin/moot regen` measures the regeneration time constant, the shortest e-folding time of |V(Q) - V(QB)| during a power-up. It is 0.62 ns at ss_cold on SKY130, 0.716 ns at ss_cold on SG13G2 and 0.62 ns at the trend's 1 us ramp, and 8.7 to 733 ns at the other corners and ramps (`make regen`). Below 100 mV of difference the cell grows with e-folding times of 40 ns and more at every 10 us corner, so the short steps are needed only through the snap itself.

Three checks hold the decisions:

| Check | Where | Limit |
|---|---|---|
| step growth, the largest change of a cell's difference in one step, ln(1 + change / difference), from 50 mV to 90 % of the supply | own rows `powerup_step`, `noise_step` and `trend_step` of every tile power-up in the signoff run | at most 0.5, half the local e-folding time |
| halving: the schematic tile of one fixed mismatch draw keeps every state with half the largest step and an eighth of trtol | `tests/tile.test` case tile-6.1 at tt, ss_cold and ff_hot, and cases tile-6.4 for the trend's 100 us power-ups on both kits | no cell changes |
| planted 1 mV on the pull-down and the pull-up, of both signs, at ss_cold | `tests/powerup.test` cases powerup-3.3 on both kits, and powerup-3.5 for the old setting, which must get one wrong | every cell in its own sense |

## Benches

| Bench | What it does | Figures |
|---|---|---|
| butterfly | forces Q and reads QB, then the reverse, in hold and in read. `benches/butterfly_post.tcl` takes the largest square in each eye and the PUF static noise margin of the thesis (section 4.3.2), with the geometry of `moot/butterfly.tcl` that the model shares. `bin/moot model` runs the same deck on both kits | hold_snm_mv, read_snm_mv, psnm_mv |
| leakage | operating point of a cell in each stored state, bit lines at VDD, word line at VSS | hold_pa |
| symmetry | reads the extracted netlist and compares Q with QB and each device with its rotated partner | storage_c_mismatch_pct, size_mismatch_count |
| poweroff | powers up, writes 0 and then 1, switches off with the word line pulse and wait of `doc/poweroff.md`, and powers up again | restored, memory_uv, residual_mv, changed |
| powerup | runs `benches/powerup.sp` on the tile of the kit that `--kit` names, with that kit's `.spiceinit` lines from `moot/kits.tcl`. The deck powers the tile up from the operating point at VDD = 0, word lines at VSS and bit lines on VDD, at 10 us for the corner supply, holds VDD past resolution for 100 ns, steps it to the corner supply and reads each row through the bit lines. It steps across each cell's snap by the monitors of `doc/step.md`. Every storage node is also recorded by name (`xdut.x3_5_q` for row 3, column 5), on the clean tile and on the copy that the `pullup_widened` fault patches alike | ones_fraction, start_mv, unresolved, read_disagree, step_growth |
| pattern | two power-ups, each writing a checkerboard or its inverse through the bit lines and reading it back | errors |
| powerup_noise | several power-ups of the tile in one run, three a sample on SKY130 and five on SG13G2 (`noise_powerups` in each configuration), with the noise sources that `bin/moot noise` sized for the kit that `--kit` names and the corner on both storage nodes of every cell. Each power-up draws its own table of unit noise from the sample's seed (`doc/noise.md`), starts from the operating point at VDD = 0, steps as `powerup` does and stops once every cell has resolved. It fails on a start above 0.1 mV, an unresolved cell, a power-up that runs past its noise table, or a storage node outside the rails, which is what a source off its node gives. It writes the states to `states.txt` for `bin/moot fhd` | fhd_pct, the mean share of cells that differ from the first power-up, fhd_pairs_pct, the mean over all pairs, start_mv, step_growth |
| ramp_trend | the same with two power-ups at a 1 us ramp and two at a 100 us ramp, each ramp a deck of its own. The 100 us power-ups take the sources that `bin/moot noise --ramp 100e-6` sized at that ramp, with NT at 100 ns, and step at half the scale of `doc/step.md` | fhd_1us_pct, fhd_100us_pct, start_mv, step_growth |
| latch_decide | two decisions of `sense_latch` at 50 mV of each sign, inputs on bit line loads precharged to VDD and VDD less the difference (The latch) | errors, time_ps |
| latch_offset | a trim search on the input difference to 0.1 mV in one run, on the same circuit | offset_mv |

## Files

| Path | Holds |
|---|---|
| `bin/moot`, `moot/` | the command line and the Tcl package: kit fit, mismatch, model, butterfly geometry, comparison, power-ups and their time step, regeneration, noise sizing, start-up statistics and the tile's reads |
| `xschem/sky130/`, `xschem/sg13g2/` | each kit's xschem settings and schematics of the bitcell, the tap and the tile, whose schematic `xschem/make_tile.tcl` writes, and the SKY130 latch |
| `xschem/common/` | the symbols of the bitcell and the tap, which name each kit's schematic of the same name |
| `layout/common/` | drawing helpers, the tap script, the tile's placement and fill helpers, and the latch's floor plan and row helpers, which both kits share |
| `layout/sky130/`, `layout/sg13g2/` | each kit's geometry and its bitcell, row and tile scripts, and the SKY130 latch's geometry and script |
| `sizes/sky130.tcl`, `sizes/sg13g2.tcl`, `sizes/sky130_latch.tcl` | device sizes of the bitcells and the latch |
| `benches/` | what the kits share: the butterfly and leakage decks, the butterfly post script, the symmetry command, the body of the switch-off deck `poweroff.spice`, the tile's power-up, pattern and noisy benches, the tile's timing script `budget.tcl`, and the latch's decks, their circuit and step, and the writer of their load |
| `benches/sky130/`, `benches/sg13g2/` | each kit's switch-off deck, which names its mismatch switch and includes the shared body |
| `signoff/` | configuration, locked specification and pending list |
| `lef/`, `lef/sg13g2/` | committed LEF of the cells, the latch and the row site of each kit |
| `tests/` | tcltest files, `cases/` written here, `faults/` patches |
| `doc/` | sizing analysis, model, noise, power-up step, start-up and latch guides, switch-off sequence and design review table |
