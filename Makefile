# MOOT build

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the process kits)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := puf_cell puf_tap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
GEOMETRY := layout/sky130/draw.tcl layout/sky130/bitcell_geometry.tcl sizes/sky130.tcl

.PHONY: all netlists layouts test signoff lef clean

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# Netlist each schematic as a subcircuit.
build/netlist/%.spice: xschem/sky130/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Draw each layout and write its GDS, LEF and Magic view.
build/gds/%.gds: layout/sky130/%.tcl $(GEOMETRY)
	@mkdir -p build
	BUILD=$(CURDIR)/build $(MAGIC) $< > build/$*.layout.log 2>&1 || { cat build/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

build/lef/%.lef: build/gds/%.gds
	@test -s $@

# Copy the built LEF views to the committed ones, after a layout change.
lef: $(CELLS:%=build/lef/%.lef)
	cp $^ build/lef/puf_site.lef lef/

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/puf_sky130.toml

clean:
	rm -rf build
