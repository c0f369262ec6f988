# upstream-edges: `make` regenerates both views and the datasheets from tests/cases;
# `make test` runs the short form of every bench, the tests and the spec check.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)
PYTHON_BASE := $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed-$(shell sha1sum requirements.txt | cut -c1-8)
CASES := $(sort $(wildcard tests/cases/*.pat))
MODEL_OUT := $(patsubst tests/cases/%.pat,build/model/%.json,$(CASES))
# LONG=1 runs the long forms (more Monte Carlo runs) for the datasheets

.PHONY: all venv versions patterns model benches datasheets check test clean drc lvs pex

all: versions patterns model benches datasheets check

$(STAMP): requirements.txt
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(STAMP)

versions: $(STAMP)
	@mkdir -p build/logs
	@echo "tool versions:"; $(PY) -m upstream_edges.runner | tee build/logs/versions.txt

patterns: $(STAMP)
	$(PY) -m upstream_edges.patterns check $(CASES)

build/model/%.json: tests/cases/%.pat upstream_edges/event_model.py upstream_edges/patterns.py $(STAMP)
	@mkdir -p $(@D)
	$(PY) -m upstream_edges.event_model $< --out $@

model: patterns $(MODEL_OUT)

# each bench driver writes build/results/<name>.json and its block's datasheet
DRIVERS := analysis.measure_devices gen.dcell.measure gen.xor.measure gen.l2f.measure gen.ff.measure gen.dll.measure sram.bitcell.measure sram.bitcell.layout sram.bitcell.faults sram.senseamp.measure sram.senseamp.layout sram.macro.layout sram.layout_summary sram.bitcell.pex sram.macro.pex sram.macro.measure
benches: $(STAMP)
	@rm -rf build/results
	@for d in $(DRIVERS); do t0=$$(date +%s); echo "=== bench $$d"; \
	  $(PY) -m $$d $(if $(LONG),--long) || exit 1; echo "=== bench $$d: $$(( $$(date +%s) - t0 )) s"; done

datasheets: benches

check: $(STAMP)
	$(PY) -m upstream_edges.check

test: versions patterns model benches
	@mkdir -p build/logs
	$(PY) -m pytest -q tests | tee build/logs/pytest.txt
	$(PY) -m upstream_edges.check

# one verdict line per layout cell ("DRC <cell>: <n> errors", "LVS <cell>: match"), and the extraction
LAYOUT_DRIVERS := sram.bitcell.layout sram.senseamp.layout sram.macro.layout
drc lvs: $(STAMP)
	@mkdir -p build
	@for d in $(LAYOUT_DRIVERS); do $(PY) -m $$d > build/layout_$$d.log 2>&1 || true; done
	@cat $(foreach d,$(LAYOUT_DRIVERS),build/layout_$(d).log) | \
	  grep -E "^($(shell echo $@ | tr a-z A-Z) [a-z0-9_]+|[a-z0-9_]+( tile)? $(shell echo $@ | tr a-z A-Z)):" | sed 's/ (report.*//; s/ \[.*//'

pex: $(STAMP)
	@$(PY) -m sram.macro.layout > build/layout_sram.macro.layout.log 2>&1 || true
	@$(PY) -m sram.bitcell.pex | grep -E "^PEX|extracted"
	@$(PY) -m sram.macro.pex | grep -E "^PEX|read|march"

clean:
	rm -rf build
