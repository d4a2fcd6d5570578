# sabreadpath: build everything from source into build/ (nothing generated is edited by hand).
#   make            netlist the column top and compile the calibration FSM
#   make test       the project's own tests (measurement scripts, logic benches)
#   make signoff    the project's sign-off, whole
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all test signoff clean
all: build/column.spice build/calfsm.vvp

# column top: xschem schematic -> SPICE subcircuit (leaf cells come from cells/)
build/column.spice: xschem/column.sch $(wildcard xschem/*.sym)
	mkdir -p build $$HOME/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/xschem/xschemrc \
	  --tcl "append XSCHEM_LIBRARY_PATH :[pwd]; set top_is_subckt 1" \
	  -o $(CURDIR)/build -N column.xschem.spice column.sch
	awk '/^\.subckt column /{on=1} on{print} on&&/^\.ends/{exit}' build/column.xschem.spice > $@.tmp
	grep -q '^\.subckt column WL0A WL1A WL0B WL1B SEL WE DIN CLK T4 T3 T2 T1 T0 VREFL VREFH CALEQ Q QB VDD VSS$$' $@.tmp
	grep -q '^\.ends' $@.tmp
	rm -f build/column.xschem.spice && mv $@.tmp $@

# calibration FSM for ngspice's d_cosim (Icarus; benches/calfsm_cosim.inc runs $ROOT/build/calfsm.vvp)
build/calfsm.vvp: rtl/calfsm.sv rtl/calfsm_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s calfsm_cosim rtl/calfsm.sv rtl/calfsm_cosim.sv

# logic benches in Icarus: the self-checking calibration bench and the reset test
.PHONY: test-logic
test-logic:
	mkdir -p build
	iverilog -g2012 -o build/calfsm_tb.vvp -s calfsm_tb rtl/calfsm.sv tb/calfsm_tb.sv
	set -o pipefail; vvp -n build/calfsm_tb.vvp | grep -v '^case '
	bash benches/fsmreset.sh

signoff: all
	signoff run signoff/sabreadpath.toml

clean:
	rm -rf build
