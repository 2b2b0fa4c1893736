# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off targets of vireo-sizer
# ------------------------------------------------------------------------------

SPEC    ?= specs/receiver.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
PIP     := $(VENV)/bin/pip --quiet --disable-pip-version-check
VIREO   := PYTHONPATH=src $(PYTHON) -m vireo_sizer
SIGNOFF := signoff run signoff/integrator.toml

# Each CI step prints its start and end, so the budget is measured.
define step
	@echo "== $(1) start $$(date -u +%H:%M:%S)"
	$(2)
	@echo "== $(1) end $$(date -u +%H:%M:%S)"
endef

.PHONY: all venv netlist layout benches build fault-patches lut test crossings sndr-16k clean

all: venv
	$(VIREO) run $(SPEC)

# The package is installed editable for the vireo-sizer command, while the
# targets below run it from src/, so a copy of the project uses its own code.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(PIP) install -r requirements.txt
	$(PIP) install --no-deps -e .
	touch $@

# Builds need only the interpreter and not the stamp, so a copy of the
# project whose files carry new times is not reinstalled.
$(PYTHON):
	$(MAKE) --no-print-directory venv

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

netlist: | $(PYTHON)
	$(VIREO) render

layout: | $(PYTHON)
	$(VIREO) layout

benches: | $(PYTHON)
	$(VIREO) benches $(SPEC)

build: netlist layout benches

fault-patches: | $(PYTHON)
	$(PYTHON) tests/faults/make_patches.py

sndr-16k: venv
	$(VIREO) snr specs/paper.toml --points 16384

lut: | $(PYTHON)
	$(VIREO) lut

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(call step,misses,$(PYTHON) -m pytest -q -rf tests/misses/test_*.py || echo "listed misses: failures above are recorded in tests/misses/README.md")
	$(call step,pytest,$(PYTHON) -m pytest -q)
	$(call step,build,$(MAKE) --no-print-directory build)
	$(call step,lut,$(VIREO) lut --grid reduced)
	$(call step,signoff,$(SIGNOFF); status=$$?; echo "== pending"; cat signoff/pending; exit $$status)
	$(call step,evaluate,$(VIREO) size --evaluate cells/opamp/opamp.toml --report)

# Outside CI: every bench at the crossings as well as the table's corners, and
# the benches that no row reads at every corner of both configurations. With
# wire resistance a cmstep run passed signoff's 30 min time-out at tt, far
# past CI's budget, so only this target runs cmstep and pdentry.
crossings: venv build
	signoff run signoff/integrator-crossings.toml --only spec
	signoff sim signoff/integrator-crossings.toml cmstep pdentry --out build/signoff/crossings-benches

clean:
	rm -rf build
