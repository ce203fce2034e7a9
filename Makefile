# ----------------------------------------------------------------------------
# Makefile: schematics, netlists, tests and sign-off of llapso
# ----------------------------------------------------------------------------

SHELL        := bash
PYTHON       ?= python3
VENV         := build/venv
export PDK   := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS        := llapso_trim llapso_stage llapso_core llapso_bias llapso_buffer llapso
SOURCES      := $(CELLS:%=cells/%.cir)
SCHEMATICS   := $(CELLS:%=xschem/%.sch)
NETLISTS     := $(CELLS:%=build/spice/%.spice)
XSCHEM       := xschem --rcfile $(CURDIR)/xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all schematics netlists venv test carrier signoff check stage-op plots clean

all: netlists

# ============================================================================
# Schematics and netlists
# ============================================================================

schematics: $(SCHEMATICS)

$(SCHEMATICS) &: $(SOURCES) tools/cir2sch.py
	$(PYTHON) tools/cir2sch.py $(SOURCES) --out xschem

netlists: $(NETLISTS)

# xschem writes a cell with every cell below it; the top level keeps only
# its own subcircuit, because signoff supplies the listed cells
build/spice/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/spice build/xschem "$$HOME/.xschem"
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	$(PYTHON) tools/netlist_cell.py build/xschem/$*.spice $* $(if $(filter llapso,$*),--top-only) -o $@

# ============================================================================
# Python and tests
# ============================================================================

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test: netlists venv
	$(PYTHON) tools/cir2sch.py $(SOURCES) --out xschem --check
	$(VENV)/bin/python -m pytest -q tests

# ============================================================================
# Benches and sign-off
# ============================================================================

carrier: netlists venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/llapso.toml carrier --corner tt

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
space   := $(subst ,, )
comma   := ,

# R1, R2, R4 and R13 figures at every corner, into the design notes
stage-op: netlists venv
	@mkdir -p build/stage_op
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/llapso.toml stage_op \
	  --corner $(subst $(space),$(comma),$(CORNERS)) --out build/stage_op/signoff > build/stage_op/printout.txt \
	  || { cat build/stage_op/printout.txt; exit 1; }
	$(PYTHON) tools/stage_op_table.py build/stage_op/signoff -o doc/stage_operating_point.table

# datasheet figures from the last signoff run
plots: venv
	$(VENV)/bin/pip install --quiet -e '.[plots]'
	$(VENV)/bin/python tools/plots.py --run "signoff run $$(date -r build/signoff/llapso/report.json +%F)"

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every open item, own rows too, is printed with the verdict
signoff: netlists venv
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
