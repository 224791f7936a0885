# ----------------------------------------------------------------------------
# Makefile    netlists, logic, tests and sign-off of ravask
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := divider peak_detector bandpass vm_buffer comparator trim_dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN    := $(CELLS)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists rtl model layout frames test demo signoff clean flow model-runs plots wiring mismatch-runs

all: netlists rtl model layout build/netlist/ravask_wired.spice build/wiring/wiring.inc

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

layout: $(DRAWN:%=build/layout/%.gds) build/layout/ravask.gds build/netlist/ravask.spice

# one folder a cell, so runs side by side never share generated subcells
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	mv build/layout/$*/$*.gds $@

# Top cell from the leaves' GDS, with its LEF beside it. It has a rule of
# its own because the pattern above would move only the GDS.
build/layout/ravask.gds: layout/ravask.tcl layout/draw.tcl $(DRAWN:%=build/layout/%.gds)
	@rm -rf build/layout/ravask && mkdir -p build/layout/ravask
	cd build/layout/ravask && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > ravask.log 2>&1
	mv build/layout/ravask/ravask.lef build/layout/ravask.lef
	mv build/layout/ravask/ravask.gds $@

# The block's LVS reference: the leaves and the upper level, no wiring
build/netlist/ravask.spice: spice/ravask.spice $(NETLISTS)
	cat $(NETLISTS) $< > $@

# ----------------------------------------------------------------------------
# Inter-cell wiring for the chain benches
# ----------------------------------------------------------------------------

# The upper level with the wiring that the top cell's extraction adds to
# its leaves' own, for every chain bench that simulates the leaves apart.
build/netlist/ravask_wired.spice: spice/ravask.spice spice/wiring.inc
	@mkdir -p $(@D)
	awk '/^\.ends ravask/ { while ((getline line < "spice/wiring.inc") > 0) print line } { print }' $< > $@

# spice/wiring.inc is committed; this remakes it from the layouts, and
# signoff/block.toml compares the two
build/wiring/wiring.inc: layout scripts/wiring.tcl
	@mkdir -p $(@D)
	signoff extract signoff/block.toml ravask --to build/wiring
	signoff extract signoff/ravask.toml $(CELLS) --to build/wiring
	tclsh scripts/wiring.tcl -top build/wiring/ravask.spice -upper spice/ravask.spice \
	    -leaves build/wiring -out $@

wiring: build/wiring/wiring.inc
	cp $< spice/wiring.inc

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/ravask_cal

build/rtl/ravask_cal: rtl/ravask_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Real-number model, compiled with the calibration logic
# ----------------------------------------------------------------------------

model: build/model/model_tb

build/model/model_tb: benches/model_tb.sv model/ravask_model.sv rtl/ravask_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Parameters from the model bench's block benches at each corner, then the
# 4,096-bit runs; the transistor prbs run of the model bench comes along.
MODEL_RUNS := build/model_runs

model-runs: all
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/ravask.toml model --corner $$corner --out $(MODEL_RUNS)/bench_$$corner & \
	done; wait
	tclsh scripts/model_runs.tcl -work $(MODEL_RUNS) -report doc/model_runs.md \
	    tt        1.8  $(MODEL_RUNS)/bench_tt/spec/model/tt/parameters.txt \
	    slow_cold 1.62 $(MODEL_RUNS)/bench_slow_cold/spec/model/slow_cold/parameters.txt \
	    fast_hot  1.98 $(MODEL_RUNS)/bench_fast_hot/spec/model/fast_hot/parameters.txt

# The trim bench with 300 mismatch samples at each corner, recorded with
# every miss; a failing sample is written down, not stopped on.
MISMATCH_RUNS := build/mismatch_runs
MISMATCH_SIM  := signoff sim signoff/ravask.toml trim --corner tt,slow_cold,fast_hot --samples 300
MISMATCH_JOBS ?= $(shell nproc)

mismatch-runs: all
	@git diff --quiet HEAD -- cells layout spice benches scripts rtl signoff || \
	    { echo "mismatch-runs: commit the design first, the report names the commit"; exit 1; }
	$(MISMATCH_SIM) -j $(MISMATCH_JOBS) --out $(MISMATCH_RUNS) > build/mismatch_runs.log 2>&1 || \
	    echo "mismatch-runs: signoff sim reported failures, recorded in the report"
	tclsh scripts/mismatch_runs.tcl -work $(MISMATCH_RUNS) -command "$(MISMATCH_SIM)" \
	    -commit $$(git rev-parse --short HEAD) -report doc/mismatch_runs.md

# datasheet plots from the folders that model-runs filled
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/plots.py --runs $(MODEL_RUNS) --doc doc

# ----------------------------------------------------------------------------
# Calibration logic, placed and routed
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
FLOW_GDS   := build/flow/results/sky130hd/ravask_cal/base/6_final.gds

flow: $(FLOW_GDS)

$(FLOW_GDS): rtl/ravask_cal.sv flow/config.mk flow/ravask_cal.sdc flow/post_cts.tcl flow/corner_slack.tcl
	bash flow/run.sh

doc/logic_layout.png: $(FLOW_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $< ravask_cal $@

# ----------------------------------------------------------------------------
# Bench stimuli (committed, regenerated here)
# ----------------------------------------------------------------------------

frames:
	tclsh scripts/frame.tcl tests/cases/frame_1m.inc
	tclsh scripts/frame.tcl -chip 250e-9 tests/cases/frame_2m.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 8 tests/cases/frame_burst.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 2 -disturb 0.06 -phase $(DISTURB_PHASE) \
	    tests/cases/frame_disturb.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 2 -disturb 0.06 -phase $(DISTURB_OPPOSITE) \
	    tests/cases/frame_disturb_opposite.inc
	tclsh scripts/frame.tcl -start 52e-6 -bits 2 -disturb 0.06 -onset 24e-6 \
	    tests/cases/frame_disturb_onset.inc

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
