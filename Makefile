# enamel-burst: build, simulate and sign off the UWB transmitter macro.
#   make netlist     leaf-cell netlists from the xschem schematics (build/netlist/)
#   make sim         the whole transmitter at typical: signoff sim ... pulse --corner tt
#   make test        pytest, then `signoff run` on each configuration in signoff/, then the pending list
#   make trim-sweep  tau at the 8 trim codes at three processes, 1.8 V and 27 C (doc/trim_sweep.md)
#   make crossings   the benches at the crossings outside CI (doc/crossings.md)
#   make plots       doc/img/pulse_tt.png from a fresh pulse run at tt (needs matplotlib)
#   make break-measure  break each measurement on a copy; the tests must fail (doc/measurements.md)
SHELL := /bin/bash
PYTHON ?= python3
CELLS := trig_det delay_line gm_bias impulse_former driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist plots sim test pytest signoff trim-sweep crossings break-measure clean

all: netlist

netlist: $(NETLISTS)

# xschem writes a top-level schematic's .subckt lines as comments; the sed makes the leaf a subcircuit.
build/netlist/%.spice: xschem/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -q -x -n -s --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/netlist $< > build/netlist/$*.xschem.txt 2>&1
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

sim: netlist
	signoff sim signoff/uwb_tx.toml pulse --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: pytest signoff
	@echo "== signoff/pending: every open item, with its reason"
	@cat signoff/pending

plots: sim
	@mkdir -p doc/img
	$(PYTHON) tools/plot_pulse.py build/signoff/uwb_tx.sim.pulse/spec/pulse/tt doc/img/pulse_tt.png

trim-sweep: netlist
	$(PYTHON) tools/trim_sweep.py > doc/trim_sweep.md

crossings: netlist
	$(PYTHON) tools/crossings.py > doc/crossings.md

break-measure:
	$(PYTHON) tools/break_measure.py > doc/measurements.md

clean:
	rm -rf build
