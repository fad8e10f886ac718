# -----------------------------------------------------------------------------
# Makefile   Build, simulate and check the vco24 macro
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/vco24.toml
CORNER  ?= tt

.PHONY: all probes test sim check sweep-n mismatch crossings clean

all: probes

# ---- Generated probe lists
probes: build/probes/osc_save.inc

build/probes/osc_save.inc: benches/fixture.inc benches/probes.py signoff/vco24.toml $(wildcard circuits/*.sp)
	$(PYTHON) benches/probes.py --deck benches/fixture.inc --save $@

# ---- Measurement code
test:
	$(PYTHON) -m pytest -q tests

# ---- Whole circuit at one corner
sim: probes
	signoff sim $(CONFIG) osc --corner $(CORNER)

# ---- What CI runs: the tests, then signoff run on every configuration
check: all test
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	done

# ---- Recorded sweep of the capacitive divider ratio
sweep-n:
	$(PYTHON) sweeps/sweep_n.py

clean:
	rm -rf build

# ---- Recorded runs outside CI
mismatch: all
	$(PYTHON) sweeps/record.py mismatch --out doc/mismatch.rst

crossings: all
	$(PYTHON) sweeps/record.py crossings --jobs 7 --out doc/crossings.rst
