# dewtrim_multiplier: build, test and sign-off

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
# export the kit's location, because Magic's rc file reads $PDK_ROOT from the environment
export PDK_ROOT PDK
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3
LEAVES     := dtm_core dtm_bias dtm_ota dtm_rnet dtm_dac dtm_comp dtm_gtest
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM      := build/cosim/dtm_cal_cosim.vvp
RTL        := rtl/dtm_cal.sv rtl/dtm_cal_cosim.sv
DEMO_RUN   := build/signoff/multiplier.sim

.PHONY: all netlist cosim model test meas-test signoff demo check-tools check-demo-tools clean layout layout-png \
        fsm flow crossings headroom mismatch mismatch-startup mismatch-startup-ss mismatch-startup-ff mismatch-multiply \
        mismatch-hold mismatch-gaincal mismatch-gaincal-ss mismatch-gaincal-ff step-mismatch common-mode feedthrough \
        datasheet datasheet-equilibrium datasheet-longhold datasheet-psrr datasheet-curves datasheet-am supply iref
all: netlist cosim model

# check the tools and the kit
check-tools:
	@for t in xschem ngspice openvaf iverilog tclsh magic signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "missing kit: PDK_ROOT/PDK = $(PDK_ROOT)/$(PDK)" >&2; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so -o -f /usr/lib/ngspice/ivlng.so || \
	  { echo "missing tool: ngspice's ivlng.so (d_cosim for Icarus)" >&2; exit 1; }

# netlist the leaf schematics into build/xschem/
netlist: check-tools $(NETLISTS)

# Give xschem a .xschem folder in HOME and 'undo_type memory', or some runs exit 1 with no
# netlist when many start together.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# build the calibration FSM for ngspice's d_cosim (Icarus)
cosim: check-tools $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s dtm_cal_cosim $(RTL)

# run the FSM's self-checking bench and its reset test in Icarus, judged by their rows
fsm: check-tools model
	signoff sim signoff/multiplier.toml fsm --corner tt_1v80_27c --samples 0 -j 1 --out build/fsm

# take the FSM through the stock OpenROAD flow on two cores and judge slack and route
flow: model
	@for t in yosys openroad; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$${FLOW_HOME:-}" || { echo "missing flow: FLOW_HOME = $${FLOW_HOME:-}" >&2; exit 1; }
	signoff sim signoff/multiplier.toml flow --corner tt_1v80_27c --samples 0 -j 1 --out build/flow

# compile the Verilog-A model for ngspice
model: build/model/dtm_mult.osdi

build/model/dtm_mult.osdi: model/dtm_mult.va
	@command -v openvaf >/dev/null || { echo "missing tool: openvaf" >&2; exit 1; }
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# run the project's test, as CI does
test: netlist cosim model meas-test signoff

# run the tcltest suite of meas/
meas-test:
	@command -v tclsh >/dev/null || { echo "missing tool: tclsh" >&2; exit 1; }
	tclsh tests/all.tcl

# run signoff on each configuration in signoff/
signoff: netlist cosim model layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# install gnuplot for the demo's plot where it is missing (Debian package gnuplot-nox, as root)
check-demo-tools:
	@command -v gnuplot >/dev/null || { \
	  if [ "$$(id -u)" = 0 ]; then \
	    echo "demo: gnuplot is missing; installing gnuplot-nox with apt-get"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; \
	  else \
	    echo "missing tool: gnuplot (Debian package gnuplot-nox; run make demo as root to install it)" >&2; exit 1; \
	  fi; }
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot, not installed" >&2; exit 1; }

# Give the demo's tools a HOME of their own where HOME is empty or not writable, as .ci/run
# does: gnuplot crashes on an empty HOME, and xschem keeps a folder there.
DEMO_HOME := $(if $(shell test -n "$$HOME" -a -w "$$HOME" && echo yes),$(HOME),$(CURDIR)/build/demo/home)

# run the whole circuit at typical: K, the offsets before and after trim, DONE's cycle and
# build/demo/startup.png
demo: export HOME := $(DEMO_HOME)
demo: netlist cosim model layout check-demo-tools
	@mkdir -p "$$HOME"
	signoff sim -j 1 signoff/multiplier.toml startup --corner tt_1v80_27c --samples 0
	signoff sim -j 1 signoff/multiplier.toml multiply --corner tt_1v80_27c --samples 0
	tclsh benches/demo.tcl $(DEMO_RUN).startup/spec/startup/tt_1v80_27c \
	  $(DEMO_RUN).multiply/spec/multiply/tt_1v80_27c build/demo

# draw the core when its script changes
layout: build/layout/dtm_core.gds

# Draw in a fresh folder, because Magic would read an old dtm_core.mag back (labels doubled), and
# move the GDS in place at the end, so that a run of another target never reads it half written
# or missing.
build/layout/dtm_core.gds: layout/dtm_core.tcl
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	rm -rf build/layout/draw && mkdir -p build/layout/draw
	cd build/layout/draw && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/dtm_core.tcl \
	  </dev/null >magic.log 2>&1 || { cat magic.log >&2; exit 1; }
	@test -s build/layout/draw/dtm_core.gds || { cat build/layout/draw/magic.log >&2; \
	  echo "layout: magic wrote no dtm_core.gds" >&2; exit 1; }
	mv build/layout/draw/dtm_core.gds $@
	@echo "layout: wrote $@"

# draw the layout's picture for the docs
layout-png: layout
	$(PYTHON_EXE) layout/dtm_core_png.py build/layout/dtm_core.gds doc/dtm_core_layout.png

# ---- characterisation outside CI ----
PARALLEL      ?= 3
CROSS_CONFIG  := char/crossings.toml
CROSS_CORNERS := ss_1v62_85c ff_1v62_85c ff_1v98_0c ss_1v62_0c_rclow ff_1v98_85c_rchigh
CROSS_BENCHES := startup multiply linearity stability dacstep
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).txt))

crossings: netlist cosim model layout
	signoff validate $(CROSS_CONFIG)
	rm -rf build/crossings
	$(MAKE) --no-print-directory -k -j$(PARALLEL) $(CROSS_RUNS)
	tclsh char/crossings.tcl build/crossings doc/crossings.md

# Keep each run's printout whatever its exit status: k_typical is a typical-only row that
# `--corner` judges at every crossing too, and char/crossings.tcl reads the verdicts it needs.
build/crossings/%.txt:
	@mkdir -p $(dir $@)
	@echo "crossing run $*"
	@signoff sim $(CROSS_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1; \
	  echo "signoff sim exit status $$?" >> $@.part; mv $@.part $@

# run the headroom probe on the schematic, where the devices keep their names
HEADROOM_CORNERS := tt_1v80_27c,ss_1v62_0c,ff_1v98_85c,ss_1v62_0c_rclow,ss_1v62_85c

headroom: netlist cosim model layout
	signoff validate char/headroom.toml
	@mkdir -p build/headroom
	set -o pipefail; signoff sim char/headroom.toml headroom --schematic --samples 0 \
	  --corner $(HEADROOM_CORNERS) -j $(PARALLEL) --out build/headroom/run 2>&1 | tee build/headroom/headroom.txt

SAMPLES       ?= 100
MAIN_CONFIG   := signoff/multiplier.toml
CM_CONFIG     := char/commonmode.toml
CM_CORNERS    := tt_1v80_27c,ss_1v62_0c,ff_1v98_85c
CM_CALIBRATIONS := 0.3,0.5,0.7,0.9,1.1,1.3,1.5

# Run a signoff sim command with --out DIR and keep its printout in BASE.txt, ended by the
# tool's exit status: keep_printout COMMAND, DIR, BASE
keep_printout = set -o pipefail; $(1) --out $(2) 2>&1 | tee $(3).part; \
	  echo "signoff sim exit status $$?" >> $(3).part; mv $(3).part $(3).txt

# Each printout ends with the tool's exit status; the table's generator fails on a run that
# left no figure, so a failed sample is recorded, never dropped.
mismatch: mismatch-startup mismatch-startup-ss mismatch-startup-ff mismatch-multiply mismatch-hold \
	  mismatch-gaincal mismatch-gaincal-ss mismatch-gaincal-ff
	tclsh char/mismatch.tcl build/mismatch doc/mismatch.md

# One bench at one corner over the samples (SAMPLES unless given), its printout in
# build/mismatch/RUN.txt: mismatch_run BENCH, CORNER, RUN[, SAMPLES]
mismatch_run = mkdir -p build/mismatch; \
	$(call keep_printout,signoff sim $(MAIN_CONFIG) $(1) --corner $(2) --samples $(or $(4),$(SAMPLES)) \
	  -j $(PARALLEL),build/mismatch/$(3),build/mismatch/$(3))

# the gain calibration over 50 samples at each corner
GAINCAL_SAMPLES := 50

mismatch-gaincal: netlist cosim model layout
	$(call mismatch_run,gaincal,tt_1v80_27c,gaincal,$(GAINCAL_SAMPLES))

mismatch-gaincal-ss: netlist cosim model layout
	$(call mismatch_run,gaincal,ss_1v62_0c,gaincal_ss,$(GAINCAL_SAMPLES))

mismatch-gaincal-ff: netlist cosim model layout
	$(call mismatch_run,gaincal,ff_1v98_85c,gaincal_ff,$(GAINCAL_SAMPLES))

mismatch-startup: netlist cosim model layout
	$(call mismatch_run,startup,tt_1v80_27c,startup)

mismatch-startup-ss: netlist cosim model layout
	$(call mismatch_run,startup,ss_1v62_0c,startup_ss)

mismatch-startup-ff: netlist cosim model layout
	$(call mismatch_run,startup,ff_1v98_85c,startup_ff)

mismatch-multiply: netlist cosim model layout
	$(call mismatch_run,multiply,tt_1v80_27c,multiply)

mismatch-hold: netlist cosim model layout
	$(call mismatch_run,hold,ff_1v98_85c,hold)

# run on the schematic, where the probes find the core's devices by name
common-mode: netlist cosim model layout
	signoff validate $(CM_CONFIG)
	@mkdir -p build/commonmode
	for b in commonmode singleended linearity; do \
	  $(call keep_printout,signoff sim $(CM_CONFIG) $$b --corner $(CM_CORNERS) --samples 0 --schematic \
	    -j $(PARALLEL),build/commonmode/$$b,build/commonmode/$$b); done
	$(call keep_printout,signoff sim $(CM_CONFIG) recalibrated --corner $(CM_CORNERS) --samples 0 --schematic \
	  -j $(PARALLEL) --at vcal=$(CM_CALIBRATIONS),build/commonmode/recalibrated,build/commonmode/recalibrated)
	tclsh char/commonmode.tcl build/commonmode doc/common-mode.md

SHEET_CONFIG  := char/datasheet.toml
SHEET_HOLD_CORNERS := ff_1v98_85c,tt_1v80_27c
SHEET_HOLD_TEMPS   := 27,50,85
SHEET_CORNERS := tt_1v80_27c,ss_1v62_0c,ff_1v98_85c
SHEET_AMPLITUDES := 0.025,0.05,0.1,0.2,0.3,0.4

# Run one datasheet bench into build/sheet/NAME.txt, keeping the printout and the tool's exit
# status: sheet_run NAME, BENCH, signoff sim options
sheet_run = $(call keep_printout,signoff sim $(SHEET_CONFIG) $(2) --samples 0 $(3),build/sheet/$(1),build/sheet/$(1))

# write the datasheet's figures into doc/characterisation.md and its curves into doc/
datasheet: datasheet-equilibrium datasheet-longhold datasheet-psrr datasheet-curves datasheet-am check-demo-tools
	tclsh char/datasheet.tcl build/sheet build/mismatch doc/characterisation.md doc

# the AM product at 1 MHz at the three corners: line table and spectrum
datasheet-am: netlist cosim model layout check-demo-tools
	signoff validate $(SHEET_CONFIG)
	@mkdir -p build/sheet
	$(call sheet_run,am1m,am1m,--corner $(SHEET_CORNERS) -j $(PARALLEL))
	tclsh char/am.tcl build/sheet doc/datasheet.md doc

datasheet-equilibrium: netlist cosim model layout
	signoff validate $(SHEET_CONFIG)
	@mkdir -p build/sheet
	$(call sheet_run,equilibrium,equilibrium,--corner ff_1v98_85c -j 1)

datasheet-longhold: netlist cosim model layout
	signoff validate $(SHEET_CONFIG)
	@mkdir -p build/sheet
	$(call sheet_run,longhold,longhold,--corner $(SHEET_HOLD_CORNERS) --at temp=$(SHEET_HOLD_TEMPS) -j $(PARALLEL))

datasheet-psrr: netlist cosim model layout
	signoff validate $(SHEET_CONFIG)
	@mkdir -p build/sheet
	$(call sheet_run,psrr,psrr,--corner $(SHEET_CORNERS) -j $(PARALLEL))

# The bandwidth row runs at 85 C; the curve is taken at 27 C.
datasheet-curves: netlist cosim model layout
	signoff validate $(SHEET_CONFIG)
	@mkdir -p build/sheet
	$(call sheet_run,linearity,linearity,--corner tt_1v80_27c -j 1)
	$(call sheet_run,bandwidth,bandwidth,--corner tt_1v80_27c --at temp=27 -j 1)
	$(call sheet_run,startup,startup,--corner tt_1v80_27c -j 1)
	$(call sheet_run,thdamp,thdamp,--corner tt_1v80_27c --at amp=$(SHEET_AMPLITUDES) -j $(PARALLEL))

# the whole circuit's carrier and modulation feedthrough over ten mismatch samples, at a
# 200 kHz carrier and at the 1 MHz carrier of am1m
FT_SAMPLES := 10
FT_COMMAND := signoff sim char/feedthrough.toml feedthrough --corner tt_1v80_27c --samples $(FT_SAMPLES) -j $(PARALLEL)
FT1M_COMMAND := signoff sim char/feedthrough.toml am1m --corner tt_1v80_27c --samples $(FT_SAMPLES) -j $(PARALLEL)

feedthrough: netlist cosim model layout
	signoff validate char/feedthrough.toml
	@mkdir -p build/feedthrough
	$(call keep_printout,$(FT_COMMAND),build/feedthrough/run,build/feedthrough/feedthrough)
	$(call keep_printout,$(FT1M_COMMAND),build/feedthrough/run1m,build/feedthrough/am1m)
	tclsh char/feedthrough.tcl build/feedthrough/run "$(FT_COMMAND)" \
	  build/feedthrough/run1m "$(FT1M_COMMAND)" doc/feedthrough.md

# the power bench's supply current, device by device, summed by block
supply: netlist cosim model layout
	signoff validate char/supply.toml
	@mkdir -p build/supply
	$(call keep_printout,signoff sim char/supply.toml supply --corner tt_1v80_27c --samples 0 -j 1,build/supply/run,build/supply/supply)
	tclsh char/supply.tcl build/supply doc/supply.md doc/datasheet.md

# K, the trimmed offset, the bandwidth and the power at three reference currents
IREF_CURRENTS := 0.8e-6,1e-6,1.2e-6
IREF_CORNERS  := tt_1v80_27c,ss_1v62_0c,ff_1v98_85c
IREF_RUN      = $(call keep_printout,signoff sim $(MAIN_CONFIG) $(1) --samples 0 -j $(PARALLEL) \
	  --at iref_current=$(IREF_CURRENTS) $(2),build/iref/$(1),build/iref/$(1))

iref: netlist cosim model layout
	@mkdir -p build/iref
	$(call IREF_RUN,multiply,--corner $(IREF_CORNERS))
	$(call IREF_RUN,startup,--corner $(IREF_CORNERS))
	$(call IREF_RUN,bandwidth,--corner ss_1v62_0c --at temp=85)
	$(call IREF_RUN,power,--corner $(IREF_CORNERS))
	$(call IREF_RUN,gaincal,--corner $(IREF_CORNERS) --at soc_reference=0)
	tclsh char/iref.tcl build/iref "$(IREF_CURRENTS)" doc/iref.md doc/datasheet.md

clean:
	rm -rf build spec

# gaincal at tt with one resistor of the test pair 1 % long, in a copy of the tree, against the
# nominal circuit: how far the trimmed K moves
STEP_TREE := build/stepmismatch/tree

step-mismatch: netlist cosim model layout
	rm -rf build/stepmismatch && mkdir -p $(STEP_TREE)
	git ls-files -z | xargs -0 cp --parents -t $(STEP_TREE)
	tclsh char/stepmismatch.tcl lengthen $(STEP_TREE)/xschem/dtm_gtest.sch 1.01 R1A R1B R1C R1D R1E R1F R1G R1H
	$(MAKE) --no-print-directory -C $(STEP_TREE) netlist cosim model layout
	$(call keep_printout,signoff sim $(MAIN_CONFIG) gaincal --corner tt_1v80_27c --samples 0 -j 1,build/stepmismatch/nominal,build/stepmismatch/nominal)
	cd $(STEP_TREE) && $(call keep_printout,signoff sim $(MAIN_CONFIG) gaincal --corner tt_1v80_27c --samples 0 -j 1,build/run,../stepped)
	tclsh char/stepmismatch.tcl record build/stepmismatch doc/step-mismatch.md
