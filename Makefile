# cuecells: build every netlist and layout, then run the sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= 2
# one thread per worker: the sizing runs JOBS ngspice and fit processes at once
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# blocks with a home in cuecells/blocks and their data in cells/; the regulator has no layout yet
CELLS := reference amplifier regulator
LAYOUT_CELLS := reference amplifier

.PHONY: all build venv cells sizing netlists layout extract signoff test pending crossings clean \
	$(CELLS:%=sizing-%) $(CELLS:%=netlist-%) $(LAYOUT_CELLS:%=layout-%)

all: build signoff

build: sizing netlists layout extract

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

venv: $(PY)

cells:
	@echo $(CELLS)

# device fits and sizes
sizing: $(CELLS:%=sizing-%)
$(CELLS:%=sizing-%): sizing-%: $(PY)
	$(PY) -m cuecells.sizing $* --run-dir build/sizing/$* --jobs $(JOBS)

netlists: $(CELLS:%=netlist-%)
$(CELLS:%=netlist-%): netlist-%: $(PY)
	$(PY) -m cuecells.netlist $*

layout: $(LAYOUT_CELLS:%=layout-%)
$(LAYOUT_CELLS:%=layout-%): layout-%:
	mkdir -p build/gds
	$(KLAYOUT) -zz -rd cell=$* -r cuecells/layout/build_cell.py

# extracted reference and amplifier for the loop_extracted bench; the regulator has no layout yet
extract: layout
	signoff extract signoff/regulator.toml $(LAYOUT_CELLS)

signoff:
	signoff run signoff/regulator.toml

pending:
	@cat signoff/pending

test: $(PY)
	$(PY) -m pytest -q

clean:
	rm -rf build

# crossings that CI does not run, once per release
crossings: $(PY)
	$(PY) -m cuecells.blocks.reference.crossings --jobs $(JOBS)
	$(PY) -m cuecells.blocks.amplifier.crossings --jobs $(JOBS)
