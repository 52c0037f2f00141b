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

CELLS := reference

.PHONY: all build venv sizing netlists layout signoff test pending crossings clean

all: build signoff

build: sizing netlists layout

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

venv: $(PY)

# device fits and sizes
sizing: $(PY)
	$(PY) -m cuecells.sizing reference --run-dir build/sizing/reference --jobs $(JOBS)

netlists: $(PY)
	$(PY) cells/reference/netlist.py

layout: $(PY)
	mkdir -p build/gds
	$(KLAYOUT) -zz -r cells/reference/layout.py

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
	$(PY) cells/reference/crossings.py
