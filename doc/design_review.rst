Design review findings
======================

This table keeps the serious findings of the design review of the plan, findings 9
to 12 of its later review of the tile and noise part, the cases of the project's
second review, and what the project found while building, with what now covers
each. A finding marked "not built yet" names the issue whose part will carry its
test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Noise sized at the full-supply trip point puts about 144 mV rms on a
       storage node where 1.4 mV is physical, and the bench FHD reads 48 %.
     - high
     - The noise source follows the supply through a ``pwl(v(VDD))`` envelope
       from ``.noise`` at 0.1 to 0.5 V and the corner supply.
     - ``moot noise`` sizes S at each corner's own grid (``doc/noise.md``).
       ``tests/noise.test`` holds an RC node to kT/C and, at tt and ss_cold of
       both kits, the trip-point transient rms to the ``.noise`` rms within
       20 %; ``make noise-check`` holds it at tt, ss_cold and ff_hot of both
       kits, outside CI. The density at the corner supply is 290 to 22 000 times
       that at the decision. The tile's ``powerup_noise`` and ``ramp_trend``
       benches use those sources at each corner in the CI signoff run.
   * - 2
     - Charge left from one power-up repeats its state on the next, so the FHD
       reads 0 % and can never fail.
     - high
     - Each power-up is a fresh ``tran`` after ``reset`` from VDD = 0, and each
       bench fails when a storage node starts above 1 mV.
     - ``moot::powerup`` checks every ramp start against 0.1 mV.
       ``tests/powerup.test`` runs repeated power-ups of one cell, and a planted
       leftover of 0.11 mV on Q fails while 0.09 mV passes. On the tile, the
       ``powerup_start`` row of ``powerup`` holds every storage node to
       0.1 mV at the ramp start, 20 samples at tt, ss_cold and ff_hot, in the CI
       signoff run; ``tests/tile.test`` plants a node at 0.11 mV. The noisy
       benches fail on a start above 0.1 mV in any of their power-ups, each a
       fresh ``tran`` after ``reset``.
   * - 3
     - A half reflected about one axis maps the Q cross-coupling onto the QB one
       and shorts Q to QB.
     - high
     - The layout script draws one half and its copy turned 180 degrees about the
       cell centre (``draw_rotated_pair`` in ``layout/common/draw.tcl``).
     - The CI signoff run: lvs of ``puf_cell`` and the ``device_symmetry`` and
       ``storage_c_symmetry`` rows (symmetry bench), with the ``storage_short``
       and ``storage_metal`` faults. On SG13G2 the cell script
       ``layout/sg13g2/puf_cell.tcl`` uses the same ``draw_rotated_pair``, and the
       CI run of ``signoff/puf_sg13g2.toml`` holds lvs of ``puf_cell``,
       ``device_symmetry`` (0) and ``storage_c_symmetry`` (0 %), with that kit's
       ``storage_short`` (BL and Q shorted) and ``storage_metal`` (4.01 %)
       faults caught. ``make klayout-lvs`` also matches the SG13G2 cell between
       two taps with the kit's own KLayout LVS deck.
   * - 4
     - The plan's CI budget summed to 61 CPU-minutes a kit, over the 60-minute
       limit before any build.
     - high
     - Power-ups stop once every cell has resolved, and a configuration over
       20 minutes on two cores is cut in simulated time, never in rows.
     - The README's Budget section: one extracted tile power-up timed on one
       ngspice thread, the spec and faults groups of the CI signoff run, and the
       noisy benches of both kits estimated from ``benches/budget.tcl``
       (``make budget``), with the SKY130 noisy benches measured on the
       extracted tile. Since step 8 the CI run is over the limit (finding 12).
   * - 5
     - Statistical predictions compared where the comparison cannot fail (zero
       flips at 3.09 sigma_n, FHD of 2 instances).
     - high
     - Planted offsets of 1 and 2 sigma_n with a probit fit, FHD over 12
       instances, the ones fraction on the widened pull-up copy.
     - ``bin/moot flips`` plants 1 and 2 sigma_n with 400 noisy power-ups each and
       fits sigma_n by probit (``make compare``, ``doc/skew.md``): within 11 % of
       the prediction at tt, ss_cold and ff_hot of both kits since step 8 (R8.1).
       CI runs 100 power-ups at 1 sigma_n at tt and ss_cold with a window derived
       to reject a factor of 2.
       ``tests/skew.test`` also moves the ones fraction up with a wider Q-side
       pull-up, predicted and simulated. ``make compare`` also sets the FHD of 12
       extracted tiles, all 15 pairs of 6 power-ups each, against the arccos
       formula with ``bin/moot fhd`` (``doc/skew.md``): 1.108 times the model at
       tt, 0.613 at ff_hot and 1.926 at ss_cold. CI pools the
       four tiles of its signoff run at tt and ff_hot against a bound of 1.414,
       which passes a doubled sigma_n 15 % of the time, as ``doc/skew.md``
       derives; one tile alone cannot tell a factor of 2.
   * - 6
     - One Pelgrom line through the origin predicts 2.7 to 2.9 times the SKY130
       nfet mismatch at the latch sizes.
     - high
     - Monte Carlo at each drawn size and a grid around it, interpolated with the
       kit's own form, failing on a residual over 20 %.
     - ``moot kit`` measures 200 pairs at each drawn size and six or more grid
       points around it and fails on a residual over 20 %
       (``doc/model.md``, Mismatch). ``tests/pelgrom.test`` holds the drawn pairs
       to the kits' own parameters by hand and plants a residual of 20.1 % and a
       section without mismatch, which fail. ``moot latch`` measures 200 pairs
       of every nfet geometry that the latch's pairs may draw, at each corner of
       the latch limits, and takes the kit's form between them
       (``doc/latch.md``, Device parameters); ``tests/latch.test`` bends one
       point past the residual limit, which fails.
   * - 7
     - SNM mismatch sampled at the typical corner only misses samples of 101 to
       120 mV at the skewed corners.
     - medium
     - The lock's ``hold_snm_skewed`` and ``read_snm_skewed`` rows, 20 samples
       at sf_hot and fs_hot at 1.62 V.
     - The CI signoff runs: butterfly bench on the extracted cell of each kit.
       SG13G2's skewed rows take 20 samples at sf_hot and fs_hot at 1.08 V, and
       the worst read SNM, 129 mV against 80 mV, lies at fs_hot (README).
   * - 8
     - A bench that reads Q from the wrong bit line reports 0.49 for 0.51 and
       0.27 for 0.73, and still passes.
     - medium
     - The power-up bench reads one cell by its inner name too and fails when the
       two reads disagree.
     - ``powerup`` reads every cell by name in the same run as its bit line
       read, and its ``powerup_read`` row, 20 samples at tt, ss_cold and ff_hot,
       fails on any disagreement. The ``pullup_widened`` fault moves the extracted
       tile's ones fraction up, to 0.585 at tt (README). ``tests/tile.test`` reads
       a pattern in both senses and compares the bit line fraction of a schematic
       run with the count of its storage nodes.
   * - 9
     - A fixed noise grid of 0.1 to 0.5 V and the corner supply puts the ss_cold
       decision near 0.84 V between grid points, and a linear rms envelope gives
       about 51 times the true noise there.
     - high
     - The noise grid is set for each corner from its noiseless decision and
       resolve supplies, every 50 mV, and the envelope interpolates log S.
     - ``moot noise`` sets each corner's grid from its noiseless decision and
       resolve supplies, and its B sources interpolate ln S. ``tests/noise.test``
       checks the grid, the log interpolation against hand figures a decade and
       four decades apart, and the B source in ngspice. The tile's noisy benches
       take each corner's own sources.
   * - 10
     - A held cell in a stored state shows 6 to 12 times less node rms than
       sqrt(kT/C) under correctly sized noise, so a factor-of-2 window on it fails
       a right bench.
     - high
     - One inverter is held at its trip point by a DC source on its input, and its
       transient rms must lie within 20 % of what ``.noise`` integrates.
     - ``tests/noise.test``: the trip-point check at tt and ss_cold of both kits
       in CI, and at tt, ss_cold and ff_hot of both kits in ``make noise-check``
       outside CI (ratios 0.92 to 1.00), and a source moved off the node, which
       fails.
       The tile's noisy benches do not repeat the trip-point check in each run;
       they fail when a storage node leaves the rails by 0.5 V, the walk of a
       source off its node (``tests/tile.test`` case tile-7.6).
   * - 11
     - The widened pull-up is a layout fault, under which only the top cell's
       labels bind, so a bench that reads inner nodes crashes on it and catches
       nothing.
     - high
     - The ``powerup`` bench reads every row through the bit lines, and
       ``powerup_check`` runs the same ramp with inner reads on the clean tile.
     - The CI signoff run: the ``pullup_widened`` fault, a layout fault, is caught
       by ``ones_fraction`` itself. The case did not arise with the signoff in
       use here: on the fault's patched copy the 128 storage nodes bound by
       name, and every one of its 60 power-ups printed its start, resolution and
       read figures (the fault's run folders of a whole signoff run of this
       change). The two benches, which ran the same ramp twice, were therefore
       merged into ``powerup``, which reads both the bit lines and the storage
       nodes, to cut 60 tile power-ups from each signoff run. Should a later
       signoff stop binding the names, the fault's power-ups fail and the faults
       check fails, so the merge cannot hide it.
   * - 12
     - A 100 us trend ramp, the widened pull-up's re-run and the tile's extraction
       bring a kit to about 60 CPU-minutes, 65 minutes on two cores for both kits.
     - high
     - NT of 10 ns, two power-ups a ramp for the trend, the fault counted as a whole
       row, and simulated time cut until the measured budget closes.
     - The README's Budget section measures the noiseless items on the extracted
       tile and the CI run, counts the widened pull-up as a whole row, and
       estimates SG13G2's. The SKY130 noisy benches are measured on the
       extracted tile: NT is at its 10 ns bound at every corner, and the
       resolution stop lies within 0.1 us of the point where every cell passes
       half the supply, so neither leaves time to cut. The merged ``powerup``
       bench removed 60 power-ups. The converged step of R8.1 made a tile
       power-up 1.3 to 2.2 times as long and SG13G2's schematic tile 1.19 times
       SKY130's. ``.ci/run`` now takes 67 minutes here, over the limit, and both
       kits with tiles and latches project to about 120; the README's Budget
       section lists the short forms that shrink and what each keeps judging.
       The budget does not close.
   * - 14
     - Design review, finding 14. The budget's levers do not close it alone:
       CI took 68 min 54 s on two cores with only SKY130's tile rows in it,
       and SG13G2's tile rows and the latches add 70 to 86 CPU-minutes.
     - high
     - Each fault at one corner, both cores through build and tests, the short
       forms at tt and ss_cold, the trend's longer NT, and the noise drawn from
       tables without breakpoints (R10.4). The README's Budget section writes
       the sum per configuration and names the next lever in numbers (R10.8).
     - The README's Budget section, from the clean-clone ``.ci/run`` of this
       change on two cores and on all cores, and row R10.8.
   * - 15
     - Design review, finding 15. The noise sources put a breakpoint at every
       NT, and ngspice starts again from a short step after each. On the
       extracted tiles at tt the trend's 100 us power-ups held 4.4 to 5.1 time
       points an NT of 10 ns, 9511 to 14 486 a power-up, and no step reached
       the largest step, so a longer largest step alone saved nothing. A
       longer NT lengthens the step through the decision too, which R2.1a
       held to 10 ns at the 10 us ramp: at the band rule alone NT would be
       3.35 us on SKY130 and 2.31 us on SG13G2, 12 and 3 times the cell's
       regeneration time constant at that ramp, so each draw would last
       across most of a snap.
     - medium
     - ``moot noise --ramp 100e-6`` sizes the trend's 100 us sources at that
       ramp's own decision supply, 0.456 V on SKY130 and 0.201 V on SG13G2,
       with the cap on NT scaled with the ramp, 10 ns for each 10 us, so NT is
       100 ns on both kits, 0.16 and 0.12 of the cell's e-folding time below
       100 mV as 10 ns is at the 10 us ramp. The bench runs the 100 us
       power-ups as a deck of their own, on unit noise tables that set no
       breakpoint (R10.4), at half the step scale of ``moot::step`` (R10.6).
       With ``trrandom`` at NT = 100 ns a trend sample cost 43 s on SKY130 and
       51 s on SG13G2 on one core, against 177 s and 223 s at 10 ns
       (``doc/noise.md``).
     - ``tests/noise.test`` case noise-4.6: the trip-point check at the 100 us
       decision supply and NT on both kits, ratios 0.960 and 0.925.
       ``tests/tile.test`` cases tile-6.4: the two 100 us power-ups of the
       schematic tile of seed 1 keep every state on both kits at the bench's
       step scale and half of it, with the same tables. The ``trend_step`` row
       holds every trend power-up's step growth to 0.5 in the CI signoff runs
       of both kits.
   * - 16
     - Design review, finding 16. bypass in both runs of a halving test skips
       more evaluations in the halved run, and single cells do not stand for
       the tile, so a check on them cannot see bypass's errors.
     - medium
     - A step setting counts only where both kits' extracted ss_cold tiles
       keep all 64 states against a reference at a quarter of the largest
       step with bypass off, and the step growth stays at most 0.5. bypass was
       tried that way and not taken: it changed nothing on SG13G2, whose PSP
       models come through OSDI, and added 3 % of iterations on SKY130.
       trtol 0.25 passed and saves about a tenth of the iterations, and was
       not taken in this step.
     - ``doc/step.md``, Step settings tried at ss_cold, from the ss_cold
       ``powerup`` decks of sample 1 of the signoff runs of this change. The
       halving case tile-6.1 keeps bypass off in both runs.
   * - 17
     - Design review, finding 17. Two-core figures do not carry to the CI
       host, which has run from 0.86 to 1.6 times the two-core time here.
     - medium
     - The CI host's recorded time of each landing is the budget figure, and
       the two-core run here is the local check.
     - The README's Budget section gives the CI host's time of the last
       landing, 3899 s, beside the two-core and all-core runs of this change.
   * - 18
     - Design review, finding 18. The next release's 16x16 tile would cost
       about 20 CPU-minutes a power-up at three corners a kit, 16 times the
       8x8 tile's, and has no room in CI.
     - medium
     - The plan decides now: CI judges the 16x16 tile by layout, the pattern
       test on a trimmed array and the power switch's ramp at the ends of its
       trim at tt, and the fingerprint statistics stay the 8x8 tile's rows.
     - Not built yet: ``next:tile16`` and ``next:power_switch`` on
       ``signoff/pending`` carry it to the next release.
   * - R2.1
     - Second review. At -40 C a written cell whose supply is off for 10 ms keeps
       tens of millivolts on its storage nodes, so the next ramp returns the
       written data instead of the fingerprint. On the schematic at ss_cold a
       cell with a 20 mV offset came back written after off times up to 1.24 s.
     - high
     - The user guide ``doc/poweroff.md`` publishes the switch-off sequence: the
       supply held at VSS, both bit lines at VSS, a word line pulse of 100 ns,
       then at least 1 us before the ramp, or 8 s at -40 C for a ramp that
       starts within 1 mV as from cold.
     - The ``poweroff`` bench in the CI signoff run, rows ``poweroff_restored``
       and ``poweroff_memory`` at tt, ss_cold and ff_hot over 20 samples, 1 us
       after the pulse. ``tests/poweroff.test`` plants a missing pulse, which
       must break a row. On SG13G2 the same sequence and checks, in the shared
       body ``benches/poweroff.spice``, run in the CI run of
       ``signoff/puf_sg13g2.toml``: nothing restored, and a shift of at most
       3.3 uV at ss_cold. The ``poweroff_no_pulse`` fault patches the shared body
       and is caught on both kits; without the pulse 40 of 60 SG13G2 samples
       came back written.
   * - R2.1a
     - Found while answering R2.1. At ss_cold a leftover of 1.4 mV on one node
       outweighs a gate offset of 20 mV, so the plan's 1 mV start check lets a
       leftover decide every cell within about 14 mV of balance. A time step of
       20 ns through the ramp flipped the same cell. Both come from the planted
       one-cell runs that ``doc/poweroff.md`` describes.
     - high
     - The tile's power-up benches start below 0.1 mV and step at most 10 ns
       through the decision.
     - ``benches/powerup.sp`` steps at most 10 ns, and across each snap
       by the monitors of R8.1, and starts from the operating point at VDD = 0;
       ``powerup_start`` holds the start to 0.1 mV.
       ``benches/powerup_noise.tcl`` steps alike and fails on a start
       above 0.1 mV.
   * - R2.1b
     - With the 1 us wait, the falling word line's charge moves cells near
       balance off their fingerprint at tt and ss_cold, extracted too.
     - medium
     - The guide says so and names the long wait.
     - ``poweroff_changed``, printed in CI.
   * - R3.1
     - Found while sizing the noise. With ngspice's default trapezoidal rule the
       SG13G2 cell at ss_cold, with a +5 mV offset, jumped from Q ahead to the
       other state in one step while resolving, so a bench would read a wrong
       state.
     - high
     - The power-up decks integrate with gear. The tile's benches, which signoff
       runs, must set the same option.
     - ``tests/powerup.test`` keeps the gear run, which resolves to a one. The
       jump was a step too long for the snap (finding 13), so the trapezoidal
       copy gave way to the planted cases of R8.1. Every power-up deck and the
       tile's ``pattern`` deck set ``method=gear``.
   * - R3.2
     - Found while sizing the noise. ngspice's ``trnoise`` draws anew in every run
       whatever ``.option seed`` says, so no noisy run repeats, against the rule of
       fixed seeds.
     - medium
     - The unit sources are ``trrandom`` Gaussian draws held for NT, which follow
       the seed and have the same low-frequency density. They repeat after
       ``reset``, so a bench that repeats power-ups in one run gives each its own
       sources.
     - ``tests/noise.test`` runs the written sources with a fixed seed against kT/C
       and the hand envelope. The tile's noisy benches give each power-up its
       own unit sources, picked by a parameter (``tests/tile.test`` case tile-7.1).
   * - R4.1
     - Found while predicting sigma_n. The noise that chooses the state is put on
       at 40 to 320 mV at tt and ss_cold, far below the decision supply where the
       difference of V(Q) and V(QB) reaches 4 UT (0.35 to 1.10 V), so the plan's grid from
       0.1 V below the decision supply left that noise to an extrapolation, which
       was up to 2 times low on SG13G2 at tt.
     - high
     - ``moot noise`` carries its grid down to 50 mV and holds the first density
       below it.
     - ``tests/noise.test`` (the grid and the envelope below it); ``doc/skew.md``
       gives where the noise counts.
   * - R4.2
     - Found while comparing sigma_n. At ss_cold, noisy power-ups of both kits
       flip 35 % at 1 sigma_n and 24 to 30 % at 2 sigma_n, far from a normal
       noise, so the linear prediction of sigma_n and of the FHD misses there by
       about 3 times.
     - medium
     - The ss_cold FHD is to come from the tile's noisy bench by simulation, not
       from the prediction.
     - Step 8 found the cause: the decks stepped across the snap in one step
       (R8.1). With converged steps the 400 flips of ``make compare`` put sigma_n
       at 0.978 and 1.012 times the prediction at ss_cold on SKY130 and SG13G2,
       and the tile's ss_cold FHD is 1.09 % over 12 tiles against a model of
       0.56 % (``doc/skew.md``). ``fhd_extremes`` is met in the CI signoff run.
       The short form ``skew-8.sky130.ss_cold`` counts 25 flips, outside its
       window of 7 to 22 although sigma_n holds, and stays a listed miss;
       ``skew-8.ihp-sg13g2.ss_cold`` passes with 13.
   * - R5.1
     - Found while building the tile. Magic saved the tile with the absolute path
       of the project's own built cells, and the tile script loaded an earlier
       tile when one was there. A fault copy then placed the unpatched bitcell:
       every pull-up of the widened copy extracted at 0.42 um, its ones fraction
       equalled the clean tile's and the fault went uncaught.
     - high
     - The tile script starts in the build's own cell folder and deletes any
       earlier tile before it places the cells, so the tile names its cells
       without a path.
     - The ``pullup_widened`` fault in the CI signoff run, which a copy with a
       stale tile would not catch. Its extracted copy carries 64 pull-ups of
       0.45 um.
   * - R5.2
     - Found while building the tile. Rows stacked by translation put the local
       interconnect of one row's top ground contact 0.16 um from the next row's
       bottom one across the shared rail, under the 0.17 um of li.3.
     - medium
     - The ground contacts of the cell and the tap sit in one column, 0.2 um
       from the centre line and 0.175 um inside the edge, so that their local
       interconnect keeps 0.17 um (li.3) from the next row's.
     - drc of ``puf_tile8`` in the CI signoff run, eight rows stacked by
       translation.
   * - R5.3
     - Found while cutting the power-up time. At ss_cold the noiseless state of
       about a third of the tile's cells depends on the integrator's time points.
       Two decks whose ramps differ only after 8 us parted at 6.07 us and gave 11
       to 29 of 64 cells the other state in each of the 20 samples, while tt and
       ff_hot kept every state. On the extracted tile, sample 1, a largest step of
       10, 5 and 2.5 ns and reltol of 1e-4 and 1e-5 gave pairs that differ in 8 to
       18 cells, without converging. ngspice's KLU solver in place of its default,
       tried as a budget cut on two extracted ss_cold samples, changed 18 and 22
       of 64 states, and none at tt and ff_hot; it was not adopted. Over the 12
       noisy tiles of ``make compare`` the ss_cold FHD is 12.1 to 22.5 %.
     - medium
     - Step 8 found the cause, a largest step longer than the snap (R8.1), and
       steps every power-up deck across each snap by the monitors of
       ``doc/step.md``. The states are now converged: halving the steps changes
       none of the 64 cells at ss_cold, tt or ff_hot.
     - ``tests/tile.test`` case tile-6.1 at tt, ss_cold and ff_hot, no longer a
       listed miss, and the ``powerup_step`` row of the CI signoff run (R8.1).
   * - R6.1
     - Found while signing off the SG13G2 cell. signoff measures the cell area
       as the bounding box of the cell's GDS. The SG13G2 strips cross the side
       edges by 0.07 um and the gate ends the top and bottom edges by 0.05 um,
       where rows stacked by translation let them, so a 4.80 um2 outline gives
       5.35 um2 against the 5 um2 limit.
     - medium
     - No fix within this topology: the count in ``doc/floorplan_sg13g2.md``
       (Area) finds every floor plan of it over 5 um2. Another topology is the
       third attempt.
     - ``cell_area`` of the CI run of ``signoff/puf_sg13g2.toml``, missed and on
       ``signoff/pending`` with its figure and the attempts (R9.1).
   * - R6.2
     - Found while wiring in the kit's KLayout LVS. The SG13G2 deck reports a
       mismatch on the bare cell, whose bodies float without a tap, and it exits
       0 on a mismatch, so its exit status alone would pass any layout.
     - medium
     - ``make klayout-lvs`` runs the deck on ``puf_row``, the cell between two
       taps, and reads the deck's printed verdict.
     - ``make`` in CI. A row netlist with one width changed to 0.35 um made the
       target fail with "the netlists do not match", tried once by hand.
   * - R8.1
     - Design review, finding 13, measured in step 8. The cell regenerates with
       a time constant of 0.62 ns at ss_cold and at the 1 us ramp on SKY130 and
       0.716 ns at ss_cold on SG13G2, against 8.7 to 270 ns at the other corners
       and ramps (``doc/step.md``, from ``make regen``). A largest step of 10 ns
       jumped cells across their snap into the other state: with the old
       setting, planted 1 mV cells at ss_cold ended against their offset on both
       kits, and 10 of 64 cells of the ss_cold tile changed state when the step
       was halved (R5.3).
     - high
     - Every power-up deck puts a monitor on each cell, a B source that copies
       V(Q) - V(QB) onto a 20 pF capacitor, and runs with trtol = 0.125, so that
       ngspice's truncation estimate holds the steps short as each snap begins.
       The issue's other lead, ``newtrunc`` at a reltol of 1e-4 without
       monitors, left 15 of 64 cells of the extracted ss_cold tile against a
       reference at 0.2 ns steps, and 6 at 5e-5 (``doc/step.md``).
       Each run measures its largest step growth, the change of any cell's
       difference in one step on a log scale from 50 mV to 90 % of the supply,
       against half the local e-folding time.
     - ``tests/tile.test`` case tile-6.1 at tt, ss_cold and ff_hot: the
       schematic tile of seed 1 keeps every state when the steps are halved.
       ``tests/powerup.test`` cases powerup-3.3 on both kits: planted 1 mV on
       the pull-down and the pull-up, of both signs, end in their own sense, and
       cases powerup-3.5 show that the old setting gets at least one wrong. The
       own rows ``powerup_step``, ``noise_step`` and ``trend_step`` of the CI
       signoff run hold the step growth of every tile power-up to 0.5. ``moot
       noise`` and ``moot flips`` fail above 0.5, and ``tests/step.test`` holds
       the growth to a hand case and plants a reversal.
   * - R9.1
     - Step 9, the third attempt at the SG13G2 cell area. The thin cell counts
       over 5 um2 in both orientations. With its gates along the row, the n
       strips wall its well column off from ``puf_tap``, and a well with no tie
       fails LU.a (the present cell alone gives one error), so each cell needs
       a tie between its pull-ups, 5.63 um2. Turned a quarter, the pSD that
       Magic writes 0.18 um around a pull-up diffusion lies in the box, which a
       probe with shared supply contacts measured at 5.85 um2, so the pull-ups
       sit inside it, 5.06 um2 at least.
     - medium
     - None within 5 um2. The present cell, 5.35 um2, stays as the smaller box,
       and the tile of step 10 uses it.
     - ``doc/floorplan_sg13g2.md`` (The thin cell), and ``cell_area`` of the CI
       run of ``signoff/puf_sg13g2.toml``, missed and on ``signoff/pending``
       with its figure and the three attempts.
   * - R10.1
     - Found while signing off the SG13G2 tile. The kit's full deck holds a
       tile to global densities, Activ and Metal1 to Metal5 at least 35 %,
       GatPoly 15 % and both top metals 25 %. The 19.0 by 19.2 um array alone
       has 24.8 % Activ, 24.0 % Metal1, 26.6 % Metal3, 4.2 % Metal5 and no top
       metal, and no fill fits inside it, since diffusion fill keeps 1.1 um from
       poly and metal fill 0.42 um from metal.
     - medium
     - The tile places the array in a margin of 8.5 um: rings of poly fill, then
       of diffusion fill, squares of metal fill on Metal1 to Metal4 around the
       array and on Metal5 over it, and top metal squares of 9 um. The tile is
       36.0 by 36.2 um.
     - ``drc`` of ``puf_tile8`` in the CI run of ``signoff/puf_sg13g2.toml``,
       with density on.
   * - R10.2
     - Found while netlisting the SG13G2 tile. The kit's xschem settings read
       the shell's PDK, which names sky130A on this machine, and stop with an
       error at their end, after the library path, so a project file that
       sources them and then adds its own symbol folders never ran its own
       lines: every cell of the tile netlisted as missing.
     - medium
     - ``xschem/sg13g2/xschemrc`` sets PDK to ihp-sg13g2 before it sources the
       kit's file. The bitcell's netlist is the same as before.
     - ``make`` in CI, whose tile netlist must hold a subcircuit, and signoff's
       lvs of the tile, 384 devices matched.
   * - R10.3
     - Found while running the tile's benches on SG13G2. ``moot::tile`` wrote
       SKY130's ``.spiceinit`` for every tile bench, so the SG13G2 tile's
       power-up ran without the kit's PSP models and ngspice found an empty
       netlist.
     - medium
     - The benches take ``--kit`` and the kit's ``.spiceinit`` lines from
       ``moot::kits``, and ``moot::tile::run_decks`` fails on lines that leave
       the thread count open.
     - ``tests/tile.test`` cases tile-5.2, tile-7.11, tile-8.3 and tile-8.4.
   * - R10.4
     - Found while timing the noisy benches in step 10. ngspice's ``trrandom``
       sets a breakpoint at every draw and restarts the step after it at a
       tenth of the spacing, so each NT of 10 ns took about 4.5 time points
       through every noisy power-up, 449 in the first microsecond of a tt
       power-up of the extracted SKY130 tile, where a noiseless deck takes
       one a step of 10 ns.
     - medium
     - The unit noise is a table of Gaussian draws from the bench's seed,
       interpolated by a B source and filtered onto its node by a low-pass of
       a quarter of NT (``moot::noise::unit_sources``). Whole noisy decks of
       SKY130 sample 1 took 19 to 26 % less CPU than with ``trrandom``
       (``doc/step.md``, Noisy power-ups).
     - ``tests/noise.test`` cases noise-6.1 to noise-6.7 (seeded tables,
       density at another table step, no breakpoint), noise-3.1 (kT/C, 0.618
       against 0.644 mV) and noise-4.1 and 4.4 (trip point, 0.90 to 0.97).
       The ``noise_step`` and ``trend_step`` rows of the CI signoff runs.
   * - R10.5
     - Found with R10.4. The noisy benches picked each power-up's unit sources
       by ``(draw == k)``, and ngspice 45 takes ``draw == 3`` as false after
       ``alterparam draw = 3`` while 1, 2, 4 and 5 compare equal. So the third
       of every five noisy power-ups ran without noise, and its distance from
       the first counted in every FHD figure of the noisy benches before this
       change.
     - high
     - The tables' clock picks the segment by ``abs(draw - k) < 0.5``. The FHD
       rows and ``make compare`` were run again on the tables.
     - ``tests/noise.test`` case noise-6.4 holds the clock's form. A deck of
       five ``(draw == k)`` terms printed 1, 2, 0, 4 and 5 for draws 1 to 5
       under ngspice 45, tried once by hand.
   * - R10.6
     - Found while proving the trend's 100 us power-ups on the tables. At the
       step scale of ``moot::step`` one cell of the SG13G2 schematic tile of
       seed 1 took another state than at a half and a quarter of that scale,
       which agreed. With ``trrandom`` the breakpoints had held those steps to
       a fifth of NT and hidden it.
     - medium
     - The trend's 100 us power-ups run at half the step scale, a largest step
       of 25 ns and trtol 1/64 (``moot::tile::slow_scale``).
     - ``tests/tile.test`` cases tile-6.4 halve from that scale on both kits.
   * - R10.7
     - Found with R10.4. On bare tables the monitors of ``moot::step`` saw the
       corner of the unit noise at every draw, and at ff_hot, with fast storage
       nodes, power-ups 2 to 5 of both SKY130 samples ended in a step too small.
     - medium
     - Each table reaches its node through 1 MOhm and a capacitor of a quarter
       of NT in time constant, whose femtocoulombs stay under chgtol.
     - The ``powerup_noise`` bench at ff_hot in the CI signoff runs of both
       kits.
   * - R10.8
     - Step 10's budget decision. With the SG13G2 tile's power-up rows and
       fault in CI, ``.ci/run`` took 69 min 6 s on two cores here and
       38 min 18 s on eight, and the whole plan with both latches sums to about
       152 CPU-minutes, 76 minutes on two cores.
     - high
     - Taken: each fault at one corner, the noise tables, the trend's NT,
       three noisy power-ups a SKY130 sample, both cores through build and
       tests. Not taken: trtol 0.25, about 8 CPU-minutes, which needs the
       planted and halving cases proved again. The gap to the plan's 50
       minutes is about 26 minutes on two cores.
     - The README's Budget section, from the clean-clone runs of this step.
   * - R11.1
     - Found while drawing the latch. The first floor plan drew the input pair
       and both cross-coupled pairs in common centroid, ABBA, each pair's two
       gate straps on opposite sides of its row and each net's tracks at its
       own height. The extracted latch without mismatch had an offset of
       -9.5 mV at tt. With every coupling capacitance set to the mean of it
       and its mirror the offset fell to -0.04 mV, so the offset came from
       couplings that differ between a p net and its n partner, by 1.76 fF on
       VDD to latch, 0.31 fF on CLK to INP and INN and 0.23 fF on INP and INN
       to tail.
     - high
     - The block is its own mirror about its axis with every p net and its n
       partner exchanged: the pairs are interdigitated, ABAB, in islands that
       are their own mirrors, and each pair's straps and tracks are twisted
       pairs that cross on the axis, in a wider gap where no column of another
       net faces the crossing. The offset without mismatch is -0.44 to
       -0.15 mV over the five corners.
     - Own row ``offset_systematic`` of ``signoff/latch_sky130.toml``, at most
       2 mV of either sign at every corner. ``tests/sense_latch.test`` cases
       sense_latch-3.1 and sense_latch-3.2 hold each row pattern to its own mirror.
   * - R11.2
     - Found while balancing the latch's crossings. Where two lines of a pair
       cross, one of them jumps on another layer, and Magic extracts that
       jumper's coupling to every shape within its side halo of 8 um. Each
       crossing therefore moved the offset without mismatch by 0.04 to 1.8 mV
       according to which net jumped. A sweep of the 32 choices of five
       crossings fitted a sum of one term for each crossing within 0.03 mV.
     - medium
     - The n net jumps at every crossing, the crossings of the latch tracks
       stand where latch_p and latch_n face each other across the axis, and
       the cross-coupled p pair's straps lie on its drain tracks below the row,
       away from the VDD rail and the VDD columns. A choice tuned to cancel the
       terms came to -0.04 mV at tt and spread from -0.35 to 0.20 mV over three
       other corners, about as far as the same net everywhere, which keeps
       -0.44 to -0.15 mV over all five and needs no tuning for new sizes.
     - Own row ``offset_systematic`` in the CI run of
       ``signoff/latch_sky130.toml``.
   * - R11.3
     - Found while proving the latch's step. Halving the step of the trim
       search of seed 1 on the schematic latch moved its offset from 20.166 to
       20.068 mV: the last trial of the search fell within microvolts of the
       flip, where a balanced latch decides either way on any step. Steps of
       0.25 and 0.1 ps gave 20.166 mV, as the bench's step does.
     - low
     - The halving proof holds the offset to the search's resolution of 0.1 mV
       and every decision at 50 mV to the same outcome, and states so.
     - ``tests/sense_latch.test`` cases sense_latch-7.1 at every corner and sense_latch-7.2 at
       tt.
   * - R11.4
     - Found while writing the latch tests. ``moot::tile::run_decks`` fails a
       deck whose log has a line beginning with ``error``, so the latch
       benches' figure ``errors = 0`` reads as an ngspice error there.
     - low
     - ``tests/sense_latch.test`` runs its decks with its own runner, which takes an
       error only from a line that begins ``error:`` in any case. The tile's
       runner is unchanged, since no tile deck prints such a figure.
     - ``tests/sense_latch.test`` cases sense_latch-5.1 to sense_latch-5.3, which run benches that
       print ``errors``.
   * - R11.5
     - Found while running the latch's trim search at ss_cold. At 1.62 V and
       -40 C the latch regenerates slowly near balance: with 0.5 mV at its
       inputs the output nodes stood at 0.60 and 0.87 V 1.5 ns after the clock
       edge, and no output reached 90 % of the supply within 5 ns, so a trial
       read 2 ns after the edge failed the run.
     - low
     - A trial that has not resolved 4 ns after the edge runs again to 16 ns,
       and one still unresolved then fails the run.
     - ``offset_systematic`` at ss_cold in the CI run, and
       ``tests/sense_latch.test`` case sense_latch-5.7, whose latch never resolves.
