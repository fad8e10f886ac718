# -----------------------------------------------------------------------------
# Makefile   Build, simulate and check the vco24 macro
# -----------------------------------------------------------------------------
PYTHON  ?= python3
KLAYOUT ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),python3)
CONFIG  := signoff/vco24.toml
CORNER  ?= tt
DRAWN   := vco_core varactor band_array
RUN     ?= build/signoff/vco24
ONLY    ?=

.PHONY: all probes layout layout-png test sim check sweep-n mismatch crossings model-params datasheet clean

all: layout probes

# ---- Generated probe lists, from the schematics and the extracted drawn cells
probes: layout
	signoff extract $(CONFIG) $(DRAWN)
	$(PYTHON) benches/probes.py --deck benches/fixture.inc --save build/probes/osc_save.inc

# ---- Drawn cells; the kit's PCells compile into build/, never into the kit.
# Then every via cut must lie inside both its metals, which the kit deck's
# enclosure rules don't catch for a cut wholly outside one of them.
layout:
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT) layout/draw_core.py
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT) layout/check_cuts.py $(DRAWN:%=build/gds/%.gds)

layout-png: layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT) layout/plot_layout.py $(DRAWN)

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

# ---- Test parameter files of the model: the tt fit, and a dead part made from it
model-params: all
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model-params
	sed "4a // Copied here by make model-params." build/model-params/spec/model/tt/vco24_params.svh > tests/cases/params_tt/vco24_params.svh
	$(PYTHON) tests/cases/dead_params.py

# ---- Datasheet plots and table from a finished signoff run
datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) $(if $(ONLY),--only $(ONLY))

clean:
	rm -rf build

# ---- Recorded runs outside CI
mismatch: all
	$(PYTHON) sweeps/record.py mismatch --out doc/mismatch.rst

crossings: all
	$(PYTHON) sweeps/record.py crossings --jobs 4 --out doc/crossings.rst
