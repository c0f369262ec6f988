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

.PHONY: all venv versions patterns model benches datasheets check test pytest clean drc lvs pex budget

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
DRIVERS := analysis.measure_devices gen.dcell.measure gen.xor.measure gen.l2f.measure gen.ff.measure gen.stage.measure gen.dll.measure
DRIVERS += sram.bitcell.measure sram.bitcell.layout sram.bitcell.faults sram.senseamp.measure sram.senseamp.layout sram.macro.measure
DRIVERS += upstream_edges.view_drift
DRIVERS += sram.macro.layout sram.layout_summary sram.bitcell.pex sram.macro.pex
DRIVERS += gen.dcell.layout gen.xor.layout gen.l2f.layout gen.ff.layout gen.dll.layout gen.stagerow.layout
DRIVERS += gen.core.measure gen.div2.measure
# drivers run side by side (upstream_edges/schedule.py) within UE_JOBS simulator processes in all;
# DRIVER_AFTER: "a:b" = a starts when b has finished (a reads b's output); DRIVERS_FIRST: the longest
# drivers, started and served first so that they overlap the rest. Logs: build/logs/bench_<driver>.log
DRIVER_AFTER := gen.stage.measure:gen.ff.measure gen.core.measure:gen.stage.measure gen.div2.measure:gen.stage.measure gen.xor.measure:gen.dcell.measure sram.macro.measure:sram.senseamp.measure
DRIVER_AFTER += gen.dcell.layout:gen.dcell.measure gen.xor.layout:gen.xor.measure gen.l2f.layout:gen.l2f.measure gen.ff.layout:gen.ff.measure gen.dll.layout:gen.dll.measure
DRIVER_AFTER += sram.bitcell.pex:sram.bitcell.layout sram.macro.pex:sram.macro.layout sram.macro.pex:sram.senseamp.measure
DRIVER_AFTER += sram.layout_summary:sram.bitcell.layout sram.layout_summary:sram.senseamp.layout sram.layout_summary:sram.macro.layout sram.layout_summary:gen.dcell.layout sram.layout_summary:gen.xor.layout sram.layout_summary:gen.l2f.layout sram.layout_summary:gen.ff.layout sram.layout_summary:gen.dll.layout sram.layout_summary:gen.stagerow.layout
DRIVERS_FIRST := sram.macro.measure
# Points that are measured and still FAIL are listed, with issue and reason, in spec/open_failures.yaml:
# `make check` prints them as "FAIL (open, issue N)" and holds every other point against the table.
benches: $(STAMP)
	@rm -rf build/results
	$(PY) -m upstream_edges.schedule $(if $(LONG),--long) --after "$(DRIVER_AFTER)" --first "$(DRIVERS_FIRST)" $(DRIVERS)

datasheets: benches

# CPU per driver and tool of the last `make benches` (build/logs) and its wall time on 2 idle cores
budget: $(STAMP)
	@$(PY) -m upstream_edges.ci_budget --cores 2 --after "$(DRIVER_AFTER)"

check: $(STAMP)
	$(PY) -m upstream_edges.check

test: versions patterns model benches pytest
	$(PY) -m upstream_edges.check

# the tests alone (after the benches: some tests read build/results and build/sim)
pytest: $(STAMP)
	@mkdir -p build/logs
	$(PY) -m pytest -q tests | tee build/logs/pytest.txt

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
	@$(PY) -m sram.macro.pex | grep -E "^PEX|read|write|march"

clean:
	rm -rf build
