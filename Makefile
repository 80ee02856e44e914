# AlgebraicRef
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps ctrl typical test signoff pytest pending sweeps clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/ctrl/ctrl.spice: rtl/ctrl.sv scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py

ctrl: build/ctrl/ctrl.spice

# the whole reference at the typical corner: vref, supply current, tc after the trim
typical: deps ctrl
	$(SIGNOFF) sim signoff/algebraicref.toml op --corner tt
	$(SIGNOFF) sim signoff/algebraicref.toml tc --corner tt --at vdd=1.8

signoff: ctrl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: ctrl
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
