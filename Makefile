# ============================================================================
# Makefile : views, tests and sign-off of the classe_pa stage
# ============================================================================

DESIGN   ?= designs/pa990.tcl
RECORD   ?= designs/pa990.record.tcl
SEARCH   ?= doc/reports/pa990_outside.txt
WORKERS  ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all study record record-start record-check optimise search-check views netlist layout test signoff studies extraction-loss loss-budget metal-current latch-window clean

all: study views signoff

# Every target but clean runs ngspice or Magic on the kit.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds it)
endif
endif

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
study:
	tclsh bin/classe-size study

# Steps 1 to 3 write the record that step 4 starts from, and the outside
# level of step 4 moves VCC, L_SH and L_s in it. The driver grid takes one
# to two minutes on eight cores and the search hours of core time, so the
# record and the search log are committed. record-check runs steps 1 to 3
# again and checks every key against the record, and VCC, L_SH and L_s
# against the log.
START := build/size/$(notdir $(RECORD))

record-start:
	rm -rf build/size/all
	mkdir -p build/size
	tclsh bin/classe-size all $(DESIGN) --record $(START) --run build/size/all --workers $(WORKERS)

record: record-start
	cp $(START) $(RECORD)

record-check: record-start
	tclsh bin/classe-size check-record $(START) $(RECORD) $(SEARCH)

# signoff composes the power bench on the extracted views first.
optimise: record-start views
	tclsh bin/classe-size optimise $(DESIGN) --level outside --from $(START) \
		--record $(RECORD) --log $(SEARCH) --run build/size/optimise --workers $(WORKERS)
	$(MAKE) netlist

search-check:
	tclsh bin/classe-size check-search $(SEARCH) build/signoff/classe_pa

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
# netlist rewrites the committed schematic and bench values from the record;
# views builds fresh copies under build/ for the rebuilt comparison.
REGISTER := build/register/segment_register.so

views: build/cells/classe_pa.spice build/benches/design.sp build/gds/classe_pa.gds $(REGISTER)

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

# The codes bench's register model wakes at 7, the worst power-up state, so
# that every run goes through the power-on clear. d_cosim takes the ports in
# Verilator's order, which the deck follows and this rule checks.
$(REGISTER): rtl/segment_register.v
	rm -rf build/register
	mkdir -p build/register
	cp rtl/segment_register.v build/register/
	cd build/register && ngspice vlnggen -- -DWAKE_AT_SEVEN segment_register.v >vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -s $@ || { cat build/register/vlnggen.log; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' \
		build/register/segment_register_obj_dir/inputs.h build/register/segment_register_obj_dir/outputs.h \
		| tr '\n' ' ')" = "in sclk por_n sdi load rst en "

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------
# Power-bench losses by netlist and net group, the loss budget at the
# sizing corners, and the metal currents at codes 1 and 7 at both fast
# corners, all on the views just built. Each run has its own folder.
BUDGET_CORNERS  := ss_hot_low ff_cold_high
CURRENT_CORNERS := ff_cold_high ff_cold_high_bcs

studies: extraction-loss loss-budget metal-current latch-window

extraction-loss: views
	tclsh studies/extraction_loss.tcl build/study/extraction_loss

loss-budget: views
	for corner in $(BUDGET_CORNERS); do \
		tclsh studies/loss_budget.tcl build/study/loss_budget/$$corner $$corner || exit 1; \
	done

metal-current: views
	for corner in $(CURRENT_CORNERS); do for code in 1 7; do \
		tclsh studies/metal_current.tcl build/study/metal_current/$$corner-$$code $$corner $$code || exit 1; \
	done; done

# Setup and hold of the EN0 latch on the extracted stage, at most four
# ngspice runs at once.
latch-window: views
	tclsh studies/latch_window.tcl build/study/latch_window ss_hot_low ff_cold_high

clean:
	rm -rf build
