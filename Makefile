# dewtrim_multiplier: build, test and sign-off.
#   make netlist  leaf schematics -> build/xschem/NAME.spice (xschem, the kit's xschemrc)
#   make cosim    calibration FSM -> build/cosim/dtm_cal_cosim.vvp (Icarus, for ngspice's d_cosim)
#   make test     the project's test: everything built from source, the tcltest suite of the
#                 measurement code, then `signoff run` whole on each configuration in signoff/
#   make meas-test   the tcltest suite alone
#   make signoff  netlists and FSM built, then `signoff run` on each configuration in signoff/
#   make demo     the whole circuit at typical, from the supply ramp to the product:
#                 prints K, the offset before and after trim and DONE's cycle, and writes
#                 build/demo/startup.png
#   make crossings     each block's shortest bench at the crossings of char/crossings.toml
#                      (outside CI); writes the table of doc/crossings.md
#   make mismatch      startup (tt_1v80_27c) and hold (ff_1v98_85c) over 100 fixed-seed
#                      samples; writes the table of doc/mismatch.md
#   make common-mode   K and offset as the input common mode moves after calibration, K after
#                      calibration at other common modes, and the linearity with single-ended
#                      drive; writes doc/common-mode.md's tables

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES     := dtm_core dtm_bias dtm_ota dtm_rnet dtm_dac dtm_comp
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM      := build/cosim/dtm_cal_cosim.vvp
RTL        := rtl/dtm_cal.sv rtl/dtm_cal_cosim.sv
DEMO_RUN   := build/signoff/multiplier.sim

.PHONY: all netlist cosim test meas-test signoff demo check-tools check-demo-tools clean crossings \
        mismatch mismatch-startup mismatch-hold common-mode
all: netlist cosim

check-tools:
	@for t in xschem ngspice iverilog tclsh signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "missing kit: PDK_ROOT/PDK = $(PDK_ROOT)/$(PDK)" >&2; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so -o -f /usr/lib/ngspice/ivlng.so || \
	  { echo "missing tool: ngspice's ivlng.so (d_cosim for Icarus)" >&2; exit 1; }

netlist: check-tools $(NETLISTS)

# xschem needs a .xschem folder in HOME, and 'undo_type memory' when many runs start together.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

cosim: check-tools $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s dtm_cal_cosim $(RTL)

test: netlist cosim meas-test signoff

meas-test:
	@command -v tclsh >/dev/null || { echo "missing tool: tclsh" >&2; exit 1; }
	tclsh tests/all.tcl

signoff: netlist cosim
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

check-demo-tools:
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot (Debian package gnuplot-nox)" >&2; exit 1; }

demo: netlist cosim check-demo-tools
	signoff sim signoff/multiplier.toml startup --corner tt_1v80_27c --samples 0
	signoff sim signoff/multiplier.toml multiply --corner tt_1v80_27c --samples 0
	tclsh benches/demo.tcl $(DEMO_RUN).startup/spec/startup/tt_1v80_27c \
	  $(DEMO_RUN).multiply/spec/multiply/tt_1v80_27c build/demo

# ---- characterisation outside CI ----
PARALLEL      ?= 3
CROSS_CONFIG  := char/crossings.toml
CROSS_CORNERS := ss_1v62_85c ff_1v62_85c ff_1v98_0c ss_1v62_0c_rclow ff_1v98_85c_rchigh
CROSS_BENCHES := startup multiply linearity stability dacstep
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).txt))

crossings: netlist cosim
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

SAMPLES       ?= 100
MAIN_CONFIG   := signoff/multiplier.toml
CM_CONFIG     := char/commonmode.toml
CM_CORNERS    := tt_1v80_27c,ss_1v62_0c,ff_1v98_85c
CM_CALIBRATIONS := 0.3,0.5,0.7,0.9,1.1,1.3,1.5

# Each printout ends with the tool's exit status; the table's generator fails on a run that
# left no figure, so a failed sample is recorded, never dropped.
mismatch: mismatch-startup mismatch-hold
	tclsh char/mismatch.tcl build/mismatch doc/mismatch.md

mismatch-startup: netlist cosim
	@mkdir -p build/mismatch
	set -o pipefail; signoff sim $(MAIN_CONFIG) startup --corner tt_1v80_27c --samples $(SAMPLES) \
	  -j $(PARALLEL) --out build/mismatch/startup 2>&1 | tee build/mismatch/startup.part; \
	  echo "signoff sim exit status $$?" >> build/mismatch/startup.part
	mv build/mismatch/startup.part build/mismatch/startup.txt

mismatch-hold: netlist cosim
	@mkdir -p build/mismatch
	set -o pipefail; signoff sim $(MAIN_CONFIG) hold --corner ff_1v98_85c --samples $(SAMPLES) \
	  -j $(PARALLEL) --out build/mismatch/hold 2>&1 | tee build/mismatch/hold.part; \
	  echo "signoff sim exit status $$?" >> build/mismatch/hold.part
	mv build/mismatch/hold.part build/mismatch/hold.txt

common-mode: netlist cosim
	signoff validate $(CM_CONFIG)
	@mkdir -p build/commonmode
	set -o pipefail; for b in commonmode singleended linearity; do \
	  signoff sim $(CM_CONFIG) $$b --corner $(CM_CORNERS) --samples 0 -j $(PARALLEL) \
	    --out build/commonmode/$$b 2>&1 | tee build/commonmode/$$b.part; \
	  echo "signoff sim exit status $$?" >> build/commonmode/$$b.part; \
	  mv build/commonmode/$$b.part build/commonmode/$$b.txt; done
	set -o pipefail; signoff sim $(CM_CONFIG) recalibrated --corner $(CM_CORNERS) --samples 0 \
	  -j $(PARALLEL) --at vcal=$(CM_CALIBRATIONS) --out build/commonmode/recalibrated 2>&1 \
	  | tee build/commonmode/recalibrated.part; \
	  echo "signoff sim exit status $$?" >> build/commonmode/recalibrated.part
	mv build/commonmode/recalibrated.part build/commonmode/recalibrated.txt
	tclsh char/commonmode.tcl build/commonmode doc/common-mode.md

clean:
	rm -rf build spec
