# jamlay: build the library's cells and the amplifier's netlist, sign them off, and run the tests

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install cells netlist evaluate signoff rules klvs crossings test pending clean

all: signoff

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

cells: install netlist
	$(KLAYOUT) -zz -r jamlay/build.py -rd root=.

# the amplifier's netlist and the search's view of it, from design/tia.toml
netlist: install
	$(PY) -m jamlay.tia.netlist

# the search's score of design/tia.toml at the seven corners, its view held against the netlist
evaluate: netlist
	$(PY) -m jamlay.tia.evaluate --agree --jobs 2

# Own layout rules and the kit's KLayout LVS deck on every cell of library.cells, or on
# some of them with CELLS="a b". The deck's run folders are in build/klvs.
RULES = $(PY) rules/check.py --library signoff/primitives.toml
KLVS = $(PY) -m jamlay.klvs --config signoff/primitives.toml --jobs 2

rules: cells
	$(RULES) $(if $(CELLS),--cells "$(CELLS)")

klvs: cells
	$(KLVS) $(CELLS)

signoff: cells
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/tia.toml || status=1; \
	exit $$status

# the ac and loop benches at the three corner crossings that the specification leaves out, as
# drawn and with 0.1 pF more at in and out for the extraction to come; outside CI, and the figures
# go into doc/tia.rst
crossings: netlist
	for bench in ac loop; do \
	    signoff sim signoff/crossings.toml $$bench --schematic --samples 0 || exit 1; \
	    signoff sim signoff/crossings.toml $$bench --schematic --samples 0 --at cextra=1e-13 || exit 1; \
	done

# every step runs even when one before it fails, so that CI prints all of them; pytest
# runs in two worker processes, one for each core of the CI machine
test: cells
	status=0; \
	$(PY) -m pytest -q -n 2 || status=1; \
	$(RULES) || status=1; \
	$(KLVS) || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/tia.toml || status=1; \
	exit $$status

pending:
	@echo "open rows of signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
