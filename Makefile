# ----------------------------------------------------------------------------
# Makefile    netlists, logic, tests and sign-off of ravask
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := divider peak_detector bandpass vm_buffer comparator trim_dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN    := comparator trim_dac
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists rtl layout frames test demo signoff clean

all: netlists rtl layout

# ----------------------------------------------------------------------------
# Netlists from the schematics
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# runs started together need their undo buffer in memory
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# ----------------------------------------------------------------------------
# Layouts of the drawn cells, by their Magic scripts
# ----------------------------------------------------------------------------

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/ravask_cal

build/rtl/ravask_cal: rtl/ravask_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Bench stimuli (committed, regenerated here)
# ----------------------------------------------------------------------------

frames:
	tclsh scripts/frame.tcl tests/cases/frame_1m.inc
	tclsh scripts/frame.tcl -chip 250e-9 tests/cases/frame_2m.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 8 tests/cases/frame_burst.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 8 -disturb 0.06 -phase $(DISTURB_PHASE) \
	    tests/cases/frame_disturb.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 8 -disturb 0.06 -phase $(DISTURB_OPPOSITE) \
	    tests/cases/frame_disturb_opposite.inc

DISTURB_PHASE ?= 100
DISTURB_OPPOSITE ?= 280

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	tclsh tests/run_tests.tcl

demo:
	bash scripts/setup.sh
	$(MAKE) all
	signoff sim signoff/ravask.toml prbs --corner tt

signoff: all
	signoff run signoff/ravask.toml

clean:
	rm -rf build spec
