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
	mkdir -p build
	@echo "rule build/column.spice: recipe to come" >&2; exit 1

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
