# ultraflat-supply views and checks

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
MAKEFLAGS += --no-builtin-rules

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

PY := .venv/bin/python

# pick the venv's interpreter
# The pinned hdl21, ihp-hdl21 and klayout wheels need Python 3.11 or 3.12; the system python3 can be newer.
PYTHON_VERSIONS := 3.11 3.12
VENV_PYTHON ?= $(shell for p in python3.11 python3; do \
    v=$$($$p -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null) || continue; \
    case " $(PYTHON_VERSIONS) " in (*" $$v "*) command -v $$p; exit 0;; esac; done)
# A stamp, not .venv/bin/python: that is a link to the base interpreter, whose date make would read.
VENV_STAMP := .venv/installed.stamp

# Milestone-1 cells built so far; uf_dr_dff_1 joins when drawn.
CELLS = uf_dp2lp_or2_1 uf_dp2li_or2_1 uf_dp2li_xor2_1

# Kit cells benched beside ours, as the study's references.
KIT_REFERENCES = sg13g2_xor2_1 sg13g2_xnor2_1

# Cells and corners of `make step-study`, each CELL or CELL:CORNER,CORNER (typical when none is given).
# Add each new dual-rail cell at typical and its worst corner, for example
# make step-study STEP_STUDY="uf_dp2li_or2_1:typ_1p20V_25C,fast_1p32V_m40C"
STEP_STUDY = uf_dp2lp_or2_1:typ_1p20V_25C,fast_1p32V_m40C sg13g2_xor2_1:typ_1p20V_25C \
    uf_dp2li_or2_1:typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C \
    uf_dp2li_xor2_1:typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C

GENERATORS := $(wildcard uf/*.py uf/layout/*.py uf/styles/*.py tech/*.py)
# Generators write to build/; `make views` copies the small text views to the committed spice/
# and lef/, and signoff's [[rebuilt]] check compares the committed ones with a fresh build.
SPICE := $(CELLS:%=build/views/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/lef/%.lef)

.PHONY: all venv venv-python test cells extract views signoff study step-study lib block-ned clean

all: venv cells views

venv: $(VENV_STAMP)

# Prints the interpreter the venv is made with, or fails naming the versions it needs.
venv-python:
	@if [ -z "$(VENV_PYTHON)" ]; then \
	  found=$$(python3 -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null || echo missing); \
	  echo "make: needs Python 3.11 or 3.12 (the pinned hdl21, ihp-hdl21 and klayout); python3.11 is not on PATH" \
	       "and python3 is $$found. Install python3.11 or set VENV_PYTHON=/path/to/python3.11." >&2; \
	  exit 1; \
	fi
	@echo "$(VENV_PYTHON) $$($(VENV_PYTHON) -c 'import sys; print("%d.%d.%d" % sys.version_info[:3])')"

$(VENV_STAMP): pyproject.toml
	$(MAKE) -s venv-python
	$(VENV_PYTHON) -m venv .venv && .venv/bin/pip install -q -e .
	touch $@

# pytest exits 5 when it collected no test: a run that ran no test is no pass.
# The bench tests simulate signoff extract's netlists, so the tests build and extract the cells first.
test: $(VENV_STAMP) extract
	$(PY) -m pytest -q tests || { rc=$$?; [ $$rc -ne 5 ] || echo "make test: pytest ran no test" >&2; exit $$rc; }

cells: $(SPICE) $(GDS) $(LEF)

# the netlists that signoff simulates, for benches run outside it
extract: cells
	signoff extract signoff/uf_r1.toml $(CELLS) $(KIT_REFERENCES)

# Every view depends on the venv too: the pinned Hdl21 and KLayout versions shape what is written.
build/views/spice/%.spice: cells/%.py $(GENERATORS) $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PY) -m uf.netlist $* $@
	test -s $@

build/gds/%.gds: cells/%.stick cells/%.py $(GENERATORS) $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PY) -m uf.layout $*
	test -s $@

build/views/lef/%.lef: build/gds/%.gds $(GENERATORS) $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PY) -m uf.lef $* $@
	test -s $@

# The committed views: copies of the built ones, each headed by its generator.
views: cells
	@mkdir -p spice lef
	cp $(SPICE) spice/
	cp $(LEF) lef/

signoff: cells
	signoff run signoff/uf_r1.toml

# the study's table, from the balance benches of the last signoff run
study: $(VENV_STAMP)
	$(PY) -m uf.study

# The bench's settings against a 0.625 ps run, outside CI: about 170 CPU-minutes for the default list.
step-study: $(VENV_STAMP) extract
	$(PY) -m uf.step_study $(STEP_STUDY)

lib:
	@echo "make lib: not built yet; characterisation and Liberty are step 7 of the plan's order of work" >&2
	@exit 1

block-ned:
	@echo "make block-ned: not built yet; the milestone-1 block and its bench are step 9 of the plan's order of work" >&2
	@exit 1

clean:
	rm -rf build
