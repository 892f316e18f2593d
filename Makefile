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
#   make layout   the drawn core -> build/layout/dtm_core.gds (Magic, the kit's generators)
#   make layout-png  doc/dtm_core_layout.png from that GDS (KLayout's Python module)

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3
LEAVES     := dtm_core dtm_bias dtm_ota dtm_rnet dtm_dac dtm_comp
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM      := build/cosim/dtm_cal_cosim.vvp
RTL        := rtl/dtm_cal.sv rtl/dtm_cal_cosim.sv
DEMO_RUN   := build/signoff/multiplier.sim

.PHONY: all netlist cosim test meas-test signoff demo check-tools check-demo-tools clean layout layout-png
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

signoff: netlist cosim layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

check-demo-tools:
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot (Debian package gnuplot-nox)" >&2; exit 1; }

demo: netlist cosim check-demo-tools
	signoff sim signoff/multiplier.toml startup --corner tt_1v80_27c --samples 0
	signoff sim signoff/multiplier.toml multiply --corner tt_1v80_27c --samples 0
	tclsh benches/demo.tcl $(DEMO_RUN).startup/spec/startup/tt_1v80_27c \
	  $(DEMO_RUN).multiply/spec/multiply/tt_1v80_27c build/demo

# The script is rerun from scratch: Magic would read an old dtm_core.mag back (labels doubled).
layout:
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/dtm_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dtm_core.tcl \
	  </dev/null >magic.log 2>&1 || { cat magic.log >&2; exit 1; }
	@test -s build/layout/dtm_core.gds || { cat build/layout/magic.log >&2; \
	  echo "layout: magic wrote no build/layout/dtm_core.gds" >&2; exit 1; }
	@echo "layout: wrote build/layout/dtm_core.gds"

layout-png: layout
	$(PYTHON_EXE) layout/dtm_core_png.py build/layout/dtm_core.gds doc/dtm_core_layout.png

clean:
	rm -rf build spec
