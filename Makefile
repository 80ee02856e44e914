# AlgebraicRef
# python packages go into the project's own environment, since a system python may refuse pip
# (externally managed); its bin leads PATH, so the benches' python3 is the environment's
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps ctrl flow typical test signoff pytest pending sweeps budget en-pulse clean layout layout-png plots

all: test

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

FLOW_NETLIST := build/flow/results/sky130hd/ctrl/base/6_final.v

# a fresh folder each time, because the stock flow resumes from whatever it finds
$(FLOW_NETLIST): rtl/ctrl.sv flow/config.mk flow/ctrl.sdc flow/run.sh
	rm -rf build/flow
	flow/run.sh build/flow

flow: $(FLOW_NETLIST)

build/ctrl/ctrl.spice: $(FLOW_NETLIST) scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py --netlist $(FLOW_NETLIST) --out-dir build/ctrl

ctrl: build/ctrl/ctrl.spice

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= $(PYTHON)

# every block drawn by its own magic script, which sources the shared procedures
# magic exits 0 after a tcl error, so a script that stops early is caught by its missing gds
LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/procs.tcl,$(wildcard layout/*.tcl))))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; false)
	@test -s $@ || { cat build/layout/$*.log; echo "layout/$*.tcl stopped before writing $@" >&2; false; }

layout: $(LAYOUT_GDS)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

# the whole reference at the typical corner: vref, supply current, tc after the trim
typical: deps ctrl layout
	$(SIGNOFF) sim signoff/algebraicref.toml op --corner tt
	$(SIGNOFF) sim signoff/algebraicref.toml tc --corner tt --at vdd=1.8

signoff: ctrl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: deps ctrl layout
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# diode flat points under the bias generator's current law (doc/design_notes.rst)
sweeps:
	$(PYTHON) scripts/diode_sweep.py --jobs 4

clean:
	rm -rf build

# untrimmed spread at ss_cold split by contributor (doc/design_notes.rst), schematic, 30 samples
budget: ctrl
	$(SIGNOFF) sim signoff/algebraicref.toml budget --corner ss_cold --schematic --samples 30 --out build/budget
	$(PYTHON) scripts/mismatch_budget.py build/budget/spec/budget/ss_cold_sample_*

# wake-up and peak after power-downs of 10 ns to 30 us at the slowest corners, tt and ff_hot (doc/design_notes.rst)
en-pulse: ctrl layout
	@for corner in sf_cold ss_cold tt ff_hot; do \
	  $(SIGNOFF) sim signoff/algebraicref.toml en_pulse --corner $$corner --samples 0 --out build/en_pulse/$$corner || exit 1; \
	done
	$(PYTHON) scripts/en_pulse_table.py build/en_pulse/*/spec/en_pulse/*

# datasheet curves (doc/*.png) from the records of the last signoff run, RUN naming that run
plots: deps
	@test -n "$(RUN)" || { echo "usage: make plots RUN=<commit of the signoff run>" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py "$(RUN)"
