# ============================================================================
# Makefile : views, tests and sign-off of the classe_pa stage
# ============================================================================

RECORD  ?= designs/pa990.record.tcl
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK := ihp-sg13g2

.PHONY: all study step2 views netlist layout test signoff studies extraction-loss metal-current clean

all: study views signoff

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
study:
	tclsh bin/classe-size study

# Step 2 measures the switch and searches the driver grid, about ten
# minutes on eight cores, so it is not part of all.
step2:
	tclsh bin/classe-size step2 designs/pa990.tcl --from $(RECORD) --record designs/pa990.step2.record.tcl

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
# netlist rewrites the committed schematic and bench values from the record;
# views builds fresh copies under build/ for the rebuilt comparison.
views: build/cells/classe_pa.spice build/benches/design.sp build/gds/classe_pa.gds

netlist:
	tclsh sizer/netlist.tcl $(RECORD) cells/classe_pa.spice benches/design.sp

build/cells/classe_pa.spice build/benches/design.sp &: $(RECORD) sizer/netlist.tcl sizer/devices.tcl sizer/record.tcl
	mkdir -p build/cells build/benches
	tclsh sizer/netlist.tcl $(RECORD) build/cells/classe_pa.spice build/benches/design.sp

layout: build/gds/classe_pa.gds

build/gds/classe_pa.gds: layout/classe_pa.tcl layout/plan.tcl $(RECORD) sizer/devices.tcl sizer/record.tcl
	mkdir -p build/gds build/layout
	RECORD=$(RECORD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/classe_pa.tcl </dev/null
	test -s $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	tclsh tests/run.tcl

signoff: views
	signoff run signoff/classe_pa.toml

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------
# Power-bench losses by netlist and net group, and the driver and rail
# currents at ff_cold_high, both on the views just built.
studies: extraction-loss metal-current

extraction-loss: views
	tclsh benches/extraction_loss.tcl build/study/extraction_loss

metal-current: views
	tclsh benches/metal_current.tcl build/study/metal_current

clean:
	rm -rf build
