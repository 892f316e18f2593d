# dewtrim_multiplier: build, test and sign-off.
# make netlist  leaf schematics -> build/xschem/NAME.spice (xschem, the kit's xschemrc)
# make cosim    calibration FSM -> build/cosim/dtm_cal_cosim.vvp (Icarus, for ngspice d_cosim)
# make test     tcltest suite of the measurement code
# make signoff  signoff run on each configuration in signoff/
# make demo     whole circuit at typical, ramp to product

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES     := dtm_core dtm_bias dtm_ota dtm_rnet dtm_dac dtm_comp
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist cosim test signoff demo check-tools clean
all: netlist cosim

check-tools:
	@for t in xschem ngspice iverilog tclsh signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "missing kit: PDK_ROOT/PDK = $(PDK_ROOT)/$(PDK)" >&2; exit 1; }

netlist: check-tools $(NETLISTS)

# xschem needs a .xschem folder in HOME, and 'undo_type memory' when many runs start together.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build spec
