# jamlay: build the library's cells, sign them off, and run the tests

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install cells signoff klvs test pending clean

all: signoff

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

cells: install
	$(KLAYOUT) -zz -r jamlay/build.py -rd root=.

signoff: cells
	signoff run signoff/primitives.toml

# the kit's own KLayout LVS deck on every cell of the library (or on CELLS="a b"), run folders in build/klvs
KLVS = $(PY) -m jamlay.klvs --config signoff/primitives.toml --jobs 2

klvs: cells
	$(KLVS) $(CELLS)

# the kit's deck runs last, so that a cell it refuses does not keep pytest and signoff from running
test: cells
	$(PY) -m pytest -q
	signoff run signoff/primitives.toml
	$(KLVS)

pending:
	@echo "open rows of signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
