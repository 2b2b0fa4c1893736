# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off targets of vireo-sizer
# ------------------------------------------------------------------------------

SPEC    ?= specs/receiver.toml
VENV    := .venv
PYTHON  := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
VIREO   := PYTHONPATH=src $(PYTHON) -m vireo_sizer
SIGNOFF := signoff run signoff/integrator.toml

# Each CI step prints its start and end, so the budget is measured.
define step
	@echo "== $(1) start $$(date -u +%H:%M:%S)"
	$(2)
	@echo "== $(1) end $$(date -u +%H:%M:%S)"
endef

.PHONY: all venv netlist layout benches build fault-patches test crossings sndr-16k clean

all: venv
	$(VIREO) run $(SPEC)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

netlist:
	$(VIREO) render

layout:
	$(VIREO) layout

benches:
	$(VIREO) benches $(SPEC)

build: netlist layout benches

fault-patches:
	$(PYTHON) tests/faults/make_patches.py

sndr-16k: venv
	$(VIREO) snr specs/paper.toml --points 16384

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(call step,misses,$(PYTHON) -m pytest -q -rf tests/misses/test_*.py || echo "listed misses: failures above are recorded in tests/misses/README.md")
	$(call step,pytest,$(PYTHON) -m pytest -q)
	$(call step,build,$(MAKE) --no-print-directory build)
	$(call step,signoff,$(SIGNOFF); status=$$?; echo "== pending"; cat signoff/pending; exit $$status)
	$(call step,cmstep,signoff sim signoff/integrator.toml cmstep)

# Outside CI: every bench at the crossings as well as the table's corners
crossings: venv build
	signoff run signoff/integrator-crossings.toml --only spec

clean:
	rm -rf build
