# MOOT build

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the process kits)
endif
SKY130_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SG13G2_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SKY130_XSCHEMRC := xschem/sky130/xschemrc
SG13G2_XSCHEMRC := xschem/sg13g2/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(SKY130_MAGICRC)
XSCHEM := xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
XSCHEM_LVS := xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_netlist 1'

SKY130_CELLS := puf_cell puf_tap puf_tile8 sense_latch
SG13G2_CELLS := puf_cell puf_tap puf_tile8
NETLISTS := $(SKY130_CELLS:%=build/sky130/netlist/%.spice) $(SG13G2_CELLS:%=build/sg13g2/netlist/%.spice)
LAYOUTS := $(SKY130_CELLS:%=build/sky130/gds/%.gds) $(SG13G2_CELLS:%=build/sg13g2/gds/%.gds)
GEOMETRY := layout/common/draw.tcl layout/common/sizes.tcl layout/sky130/bitcell_geometry.tcl sizes/sky130.tcl
SG13G2_GEOMETRY := layout/common/draw.tcl layout/common/sizes.tcl layout/sg13g2/bitcell_geometry.tcl sizes/sg13g2.tcl
MAGICRC_sky130 := $(SKY130_MAGICRC)
MAGICRC_sg13g2 := $(SG13G2_MAGICRC)

.PHONY: all netlists layouts loads klayout-lvs test signoff lef kit noise skew noise-check compare compare-tiles model budget regen latch latch-size clean

all: netlists layouts loads klayout-lvs

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# Netlist each schematic as a subcircuit, with its kit's xschemrc.
build/sky130/netlist/%.spice: xschem/sky130/%.sch xschem/common/puf_cell.sym xschem/common/puf_tap.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile $(SKY130_XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build/sg13g2/netlist/%.spice: xschem/sg13g2/%.sch xschem/common/puf_cell.sym xschem/common/puf_tap.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile $(SG13G2_XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# The latch's schematic takes its sizes through the kit's xschemrc.
build/sky130/netlist/sense_latch.spice: sizes/sky130_latch.tcl $(SKY130_XSCHEMRC)

# Write the bit line load that the latch benches read from the latch sizes.
LOADS := build/sky130/latch_load.spice
loads: $(LOADS)

build/sky130/latch_load.spice: benches/latch_load.tcl sizes/sky130_latch.tcl
	tclsh benches/latch_load.tcl sizes/sky130_latch.tcl $@

# Draw each layout and write its GDS, LEF and Magic view.
build/sky130/gds/%.gds: layout/sky130/%.tcl $(GEOMETRY)
	@mkdir -p build/sky130
	BUILD=$(CURDIR)/build/sky130 $(MAGIC) $< > build/sky130/$*.layout.log 2>&1 || { cat build/sky130/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# Draw the latch with the row helpers and the floor plan that both kits share.
build/sky130/gds/sense_latch.gds: layout/common/sense_latch.tcl layout/common/mos_rows.tcl layout/common/latch_rows.tcl \
	layout/sky130/latch_geometry.tcl sizes/sky130_latch.tcl

# Place the signed-off cells in the tile.
build/sky130/gds/puf_tile8.gds: build/sky130/gds/puf_cell.gds build/sky130/gds/puf_tap.gds layout/common/tile.tcl

build/sky130/lef/%.lef: build/sky130/gds/%.gds
	@test -s $@

build/sg13g2/gds/%.gds: layout/sg13g2/%.tcl $(SG13G2_GEOMETRY)
	@mkdir -p build/sg13g2
	BUILD=$(CURDIR)/build/sg13g2 magic -dnull -noconsole -rcfile $(SG13G2_MAGICRC) $< > build/sg13g2/$*.layout.log 2>&1 || { cat build/sg13g2/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

build/sg13g2/lef/%.lef: build/sg13g2/gds/%.gds
	@test -s $@

# Place the signed-off SG13G2 cells in the tile.
build/sg13g2/gds/puf_tile8.gds: build/sg13g2/gds/puf_cell.gds build/sg13g2/gds/puf_tap.gds layout/common/tile.tcl

# Place the signed-off SG13G2 cell between two taps, the unit of the kit's KLayout LVS.
build/sg13g2/gds/puf_row.gds: build/sg13g2/gds/puf_cell.gds build/sg13g2/gds/puf_tap.gds

# Netlist the SG13G2 bitcell with its devices as M lines, the form the KLayout deck
# reads. The row holds the bitcell's six devices and the taps none, so its netlist is
# the bitcell's under the row's name.
build/sg13g2/cdl/puf_row.cdl: xschem/sg13g2/puf_cell.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_LVS) --rcfile $(SG13G2_XSCHEMRC) -o $(@D) -N puf_cell.cdl $<
	sed 's/^\.subckt puf_cell /.subckt puf_row /' $(@D)/puf_cell.cdl > $@
	@grep -q '^\.subckt puf_row ' $@ || { echo "netlist of puf_row has no subcircuit"; rm -f $@; exit 1; }

# Run the kit's KLayout LVS deck on the row and fail unless it reports a match. The
# deck exits 0 on a mismatch too, so the rule reads the verdict that it prints.
SG13G2_KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
PYTHON_EXE ?= python3

klayout-lvs: build/sg13g2/klayout_lvs/puf_row.log

build/sg13g2/klayout_lvs/puf_row.log: build/sg13g2/gds/puf_row.gds build/sg13g2/cdl/puf_row.cdl
	rm -rf build/sg13g2/klayout_lvs && mkdir -p build/sg13g2/klayout_lvs
	$(PYTHON_EXE) $(SG13G2_KLAYOUT_LVS) --layout=build/sg13g2/gds/puf_row.gds --netlist=build/sg13g2/cdl/puf_row.cdl \
		--topcell=puf_row --run_dir=$(CURDIR)/build/sg13g2/klayout_lvs/run > $@.part 2>&1 \
		|| { tail -20 $@.part; echo "KLayout LVS of puf_row did not finish"; exit 1; }
	@grep -q 'Comparison mode: PASS (netlists match)' $@.part \
		|| { grep -E 'Outcome|ERROR' $@.part; echo "KLayout LVS of puf_row: the netlists do not match"; exit 1; }
	@grep 'Outcome' $@.part
	mv $@.part $@

# Draw the tap of each kit with the shared script, from that kit's geometry.
build/%/gds/puf_tap.gds: layout/common/puf_tap.tcl layout/common/draw.tcl layout/common/sizes.tcl layout/%/bitcell_geometry.tcl sizes/%.tcl
	@mkdir -p build/$*
	KIT=$* BUILD=$(CURDIR)/build/$* magic -dnull -noconsole -rcfile $(MAGICRC_$*) $< > build/$*/puf_tap.layout.log 2>&1 || { cat build/$*/puf_tap.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for puf_tap"; exit 1; }

# Copy the built LEF views to the committed ones, after a layout change.
lef: $(SKY130_CELLS:%=build/sky130/lef/%.lef) $(SG13G2_CELLS:%=build/sg13g2/lef/%.lef)
	cp $(SKY130_CELLS:%=build/sky130/lef/%.lef) build/sky130/lef/puf_site.lef lef/
	mkdir -p lef/sg13g2
	cp $(SG13G2_CELLS:%=build/sg13g2/lef/%.lef) build/sg13g2/lef/puf_site.lef lef/sg13g2/

# Fit the square law and measure the mismatch of each kit, size the noise at tt and the
# extreme corners, and at tt for the trend's 100 us ramp, and predict the start-up
# statistics there. Each kit's fit, and each kit's sizing and prediction at each corner,
# is a target of its own, such as noise.ihp-sg13g2.ss_cold, so that make -j2 runs them
# side by side.
KITS := sky130 ihp-sg13g2
NOISE_CORNERS := tt ss_cold ff_hot
KIT_FITS := $(KITS:%=kit.%)
NOISE_SIZINGS := $(foreach kit,$(KITS),$(NOISE_CORNERS:%=noise.$(kit).%))
SKEW_PREDICTIONS := $(foreach kit,$(KITS),$(NOISE_CORNERS:%=skew.$(kit).%))
TREND_SIZINGS := $(KITS:%=noise.%.tt_100us)
kit_of = $(word 1,$(subst ., ,$(1)))
corner_of = $(word 2,$(subst ., ,$(1)))

.PHONY: $(KIT_FITS) $(NOISE_SIZINGS) $(TREND_SIZINGS) $(SKEW_PREDICTIONS)

kit: $(KIT_FITS)
noise: $(NOISE_SIZINGS) $(TREND_SIZINGS)
skew: $(SKEW_PREDICTIONS)

$(KIT_FITS): kit.%:
	bin/moot kit --kit $*

$(NOISE_SIZINGS): noise.%: netlists
	bin/moot noise --kit $(call kit_of,$*) --corner $(call corner_of,$*)

# Size the trend's 100 us noise at tt, into build/noise/KIT/tt_100us.
$(TREND_SIZINGS): noise.%.tt_100us: netlists
	bin/moot noise --kit $* --corner tt --ramp 100e-6

# Predict the start-up statistics where the noise is sized, from the kit's fit and the
# corner's noise.
$(foreach kit,$(KITS),$(foreach corner,$(NOISE_CORNERS),$(eval skew.$(kit).$(corner): kit.$(kit) noise.$(kit).$(corner))))

$(SKEW_PREDICTIONS): skew.%: netlists
	bin/moot skew --kit $(call kit_of,$*) --corner $(call corner_of,$*)

# Run the trip-point check of the sized noise at tt, ss_cold and ff_hot of both kits,
# outside CI. It is the long form of tests/noise.test case noise-4.1, which CI runs at
# tt and ss_cold, and passes only when its case noise-4.4 passes.
noise-check: noise
	@mkdir -p build/noise_check
	tclsh tests/noise.test -constraints noiseCheck -match noise-4.4 -verbose tpbse -tmpdir build/noise_check 2>&1 | tee build/noise_check/noise.log
	@grep -q '^++++ noise-4.4 PASSED' build/noise_check/noise.log || { echo "noise-check failed: see build/noise_check/noise.log"; exit 1; }

# Compare the predictions with noisy power-ups, outside CI: 400 single cells at 1 and
# 2 sigma_n, and 12 extracted tiles of 6 power-ups at each corner. signoff sim exits
# non-zero on the FHD row that ss_cold misses, so moot fhd judges the runs instead:
# every one of the 12 must be there.
COMPARE_JOBS ?= 2

compare: skew
	for kit in sky130 ihp-sg13g2; do \
		for corner in $(NOISE_CORNERS); do \
			bin/moot flips --kit $$kit --corner $$corner --sigmas 1,2 --runs 400 || exit 1; \
		done; \
	done
	$(MAKE) compare-tiles

# The FHD of 12 extracted tiles of each kit against the model, the tile part of make
# compare.
compare-tiles:
	for config in sky130:puf_sky130 ihp-sg13g2:puf_sg13g2; do \
		kit=$${config%%:*}; name=$${config#*:}; \
		for corner in $(NOISE_CORNERS); do \
			signoff sim signoff/$$name.toml powerup_noise --corner $$corner --samples 12 \
				-D noise_powerups=6 -j $(COMPARE_JOBS) --out build/compare/$$kit/$$corner \
				|| echo "signoff sim reports a row missed or a run failed for $$kit at $$corner"; \
		done; \
		bin/moot fhd --kit $$kit --runs build/compare/$$kit --instances 12 || exit 1; \
	done

# Measure the cell's regeneration time constant during a power-up and the bench step
# beside it, at tt, ss_cold and ff_hot of both kits, at the trend's 1 us and 100 us
# ramps on SKY130 and at its 100 us ramp on SG13G2, outside CI.
regen: netlists
	for kit in sky130 ihp-sg13g2; do \
		for corner in $(NOISE_CORNERS); do bin/moot regen --kit $$kit --corner $$corner || exit 1; done; \
	done
	bin/moot regen --kit sky130 --corner tt --ramp 1e-6 --output build/regen/sky130/tt_1us
	bin/moot regen --kit sky130 --corner tt --ramp 100e-6 --output build/regen/sky130/tt_100us
	bin/moot regen --kit ihp-sg13g2 --corner tt --ramp 100e-6 --output build/regen/sg13g2/tt_100us

# Compare the model with ngspice at every corner.
model: netlists kit skew
	bin/moot model --kit sky130
	bin/moot model --kit ihp-sg13g2

# Size the StrongARM latch from its model, outside CI. The bit line load comes from the
# extracted tile, which signoff extract signoff/puf_sky130.toml puf_tile8 writes.
latch-size:
	bin/moot latch --kit sky130 --size sizes/sky130_latch.tcl --simulate none

# Set the latch model against ngspice at every corner, with 40 mismatch samples at each,
# outside CI; the tests run the mismatch at tt alone.
latch:
	bin/moot latch --kit sky130 --offset-corners all

# Time one power-up of the 8x8 tile of each kit, noiseless and noisy, outside CI. After
# a signoff run the extracted SKY130 tile is timed too.
EXTRACTED_TILE := build/signoff/puf_sky130/netlists/puf_tile8.spice

budget: netlists noise
	tclsh benches/budget.tcl build/budget $(wildcard $(EXTRACTED_TILE))

# Run the test files in two groups at once, the files below and every other file. The
# flips runs of skew.test, one ngspice run at a time, take over 40 % of the tests' CPU
# time, so that file starts at once in the first group, with the latch's runs beside it
# to even the groups (README, Build and test).
TEST_GROUP := skew.test latch.test

test: all kit noise skew
	tclsh tests/all.tcl -split '$(TEST_GROUP)'

signoff: all noise
	signoff run signoff/puf_sky130.toml
	signoff run signoff/puf_sg13g2.toml
	signoff run signoff/latch_sky130.toml

clean:
	rm -rf build
