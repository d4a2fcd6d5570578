# sabreadpath: build everything from source into build/ (nothing generated is edited by hand).
#   make            netlist the column top, compile the calibration FSM, draw sa_core's layout
#   make setup      install what the project uses and is missing (Debian packages; .ci/setup)
#   make demo       the main job: the column calibrates, writes and reads back at typical
#   make test       the project's own tests (measurement scripts, logic benches)
#   make signoff    the project's sign-off, whole
#   make crossings  each block's shortest bench at the crossings of the ranges (outside CI)
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all setup demo test signoff clean
all: build/column.spice build/calfsm.vvp layout

# column top: xschem schematic -> SPICE subcircuit (leaf cells come from cells/)
build/column.spice: xschem/column.sch $(wildcard xschem/*.sym)
	mkdir -p build
	export HOME=$$( [ -n "$$HOME" ] && [ -w "$$HOME" ] && echo "$$HOME" || mktemp -d ); \
	mkdir -p $$HOME/.xschem && cd xschem && xschem -n -s -q -x --rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/xschem/xschemrc \
	  --tcl "append XSCHEM_LIBRARY_PATH :[pwd]; set top_is_subckt 1" \
	  -o $(CURDIR)/build -N column.xschem.spice column.sch
	awk '/^\.subckt column /{on=1} on{print} on&&/^\.ends/{exit}' build/column.xschem.spice > $@.tmp
	grep -q '^\.subckt column WL0A WL1A WL0B WL1B SEL WE DIN CLK T4 T3 T2 T1 T0 VREFL VREFH CALEQ Q QB VDD VSS$$' $@.tmp
	grep -q '^\.ends' $@.tmp
	rm -f build/column.xschem.spice && mv $@.tmp $@

# sa_core's layout: the script draws it from the schematic's sizes (build/layout/sa_core.gds)
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout
layout: build/layout/sa_core.gds
build/layout/sa_core.gds: layout/sa_core_layout.py cells/sa_core.spice
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sa_core_layout.py cells/sa_core.spice $@
# the layout's picture for the docs (committed; remade by hand after a layout change)
.PHONY: layout-png
layout-png: build/layout/sa_core.gds
	$(PYTHON_EXE) layout/sa_core_png.py build/layout/sa_core.gds docs/sa_core_layout.png 500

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

setup:
	bash .ci/setup

# the main job: start-up calibration, checkerboard written, 1 us stop, read back at 250 MHz, tt
# DEMO_FLAGS=--schematic runs it on sa_core's schematic in place of its extraction
DEMO_FLAGS ?=
demo: all
	signoff sim signoff/sabreadpath.toml rw250 --corner tt --samples 0 $(DEMO_FLAGS)

# own tests: the measurement scripts' unit tests, then the logic benches
test: build/calfsm.vvp
	$(PYTHON) -m unittest discover -s tests -v
	$(MAKE) test-logic

signoff: all
	signoff run signoff/sabreadpath.toml

# each block's shortest bench at the crossings of the specification's ranges; writes docs/crossings.md
.PHONY: crossings
crossings: all
	bash benches/crossings.sh 4

clean:
	rm -rf build
