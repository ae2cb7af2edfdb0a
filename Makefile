# ultraflat-supply: views of the dual-rail precharge cells, as the plan's Flow lists them.

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
MAKEFLAGS += --no-builtin-rules

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

PY := .venv/bin/python
# A stamp, not .venv/bin/python: that is a link to the base interpreter, whose date make would read.
VENV_STAMP := .venv/installed.stamp

# Milestone-1 cells built so far; uf_dp2li_or2_1, uf_dp2li_xor2_1 and uf_dr_dff_1 join when drawn.
CELLS = uf_dp2lp_or2_1

GENERATORS := $(wildcard uf/*.py uf/styles/*.py tech/*.py)
# Generators write to build/; `make views` copies the small text views to the committed spice/
# and lef/, and signoff's [[rebuilt]] check compares the committed ones with a fresh build.
SPICE := $(CELLS:%=build/views/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/lef/%.lef)

.PHONY: all venv test cells views signoff lib block-ned clean

all: venv cells views

venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	python3 -m venv .venv && .venv/bin/pip install -q -e .
	touch $@

# pytest exits 5 when it collected no test: a run that ran no test is no pass.
test: $(VENV_STAMP)
	$(PY) -m pytest -q tests || { rc=$$?; [ $$rc -ne 5 ] || echo "make test: pytest ran no test" >&2; exit $$rc; }

cells: $(SPICE) $(GDS) $(LEF)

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

lib:
	@echo "make lib: not built yet; characterisation and Liberty are step 7 of the plan's order of work" >&2
	@exit 1

block-ned:
	@echo "make block-ned: not built yet; the milestone-1 block and its bench are step 9 of the plan's order of work" >&2
	@exit 1

clean:
	rm -rf build
