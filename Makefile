# MOOT build

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the process kits)
endif
SKY130_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SKY130_XSCHEMRC := xschem/sky130/xschemrc
SG13G2_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(SKY130_MAGICRC)
XSCHEM := xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

SKY130_CELLS := puf_cell puf_tap puf_tile8
SG13G2_CELLS := puf_cell
NETLISTS := $(SKY130_CELLS:%=build/sky130/netlist/%.spice) $(SG13G2_CELLS:%=build/sg13g2/netlist/%.spice)
LAYOUTS := $(SKY130_CELLS:%=build/sky130/gds/%.gds)
GEOMETRY := layout/sky130/draw.tcl layout/sky130/bitcell_geometry.tcl sizes/sky130.tcl

.PHONY: all netlists layouts test signoff lef kit noise skew compare model budget clean

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# Netlist each schematic as a subcircuit, with its kit's xschemrc.
build/sky130/netlist/%.spice: xschem/sky130/%.sch xschem/sky130/puf_cell.sym xschem/sky130/puf_tap.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile $(SKY130_XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build/sg13g2/netlist/%.spice: xschem/sg13g2/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile $(SG13G2_XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Draw each layout and write its GDS, LEF and Magic view.
build/sky130/gds/%.gds: layout/sky130/%.tcl $(GEOMETRY)
	@mkdir -p build/sky130
	BUILD=$(CURDIR)/build/sky130 $(MAGIC) $< > build/sky130/$*.layout.log 2>&1 || { cat build/sky130/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# Place the signed-off cells in the tile.
build/sky130/gds/puf_tile8.gds: build/sky130/gds/puf_cell.gds build/sky130/gds/puf_tap.gds

build/sky130/lef/%.lef: build/sky130/gds/%.gds
	@test -s $@

# Copy the built LEF views to the committed ones, after a layout change.
lef: $(SKY130_CELLS:%=build/sky130/lef/%.lef)
	cp $^ build/sky130/lef/puf_site.lef lef/

# Fit the square law and measure the mismatch of each kit, size the noise at tt and the
# extreme corners, and compare the model with ngspice at every corner.
NOISE_CORNERS := tt ss_cold ff_hot

kit:
	bin/moot kit --kit sky130
	bin/moot kit --kit ihp-sg13g2

noise: netlists
	for kit in sky130 ihp-sg13g2; do \
		for corner in $(NOISE_CORNERS); do bin/moot noise --kit $$kit --corner $$corner || exit 1; done; \
	done

# Predict the start-up statistics where the noise is sized. The full comparison with
# noisy power-ups runs outside CI: 400 single cells at 1 and 2 sigma_n, and 12 extracted
# tiles of 6 power-ups at each corner. signoff sim exits non-zero on the FHD row that
# ss_cold misses, so moot fhd judges the runs instead: every one of the 12 must be there.
COMPARE_JOBS ?= 2
skew: netlists kit noise
	for kit in sky130 ihp-sg13g2; do \
		for corner in $(NOISE_CORNERS); do bin/moot skew --kit $$kit --corner $$corner || exit 1; done; \
	done

compare: skew
	for kit in sky130 ihp-sg13g2; do \
		for corner in $(NOISE_CORNERS); do \
			bin/moot flips --kit $$kit --corner $$corner --sigmas 1,2 --runs 400 || exit 1; \
		done; \
	done
	for corner in $(NOISE_CORNERS); do \
		signoff sim signoff/puf_sky130.toml powerup_noise --corner $$corner --samples 12 \
			-D noise_powerups=6 -j $(COMPARE_JOBS) --out build/compare/sky130/$$corner \
			|| echo "signoff sim reports a row missed or a run failed at $$corner"; \
	done
	bin/moot fhd --kit sky130 --runs build/compare/sky130 --instances 12

model: netlists kit skew
	bin/moot model --kit sky130
	bin/moot model --kit ihp-sg13g2

# Time one power-up of the 8x8 tile of each kit, noiseless and noisy, outside CI. After
# a signoff run the extracted SKY130 tile is timed too.
EXTRACTED_TILE := build/signoff/puf_sky130/netlists/puf_tile8.spice

budget: netlists noise
	tclsh benches/budget.tcl build/budget $(wildcard $(EXTRACTED_TILE))

test: all kit noise skew
	tclsh tests/all.tcl

signoff: all noise
	signoff run signoff/puf_sky130.toml

clean:
	rm -rf build
