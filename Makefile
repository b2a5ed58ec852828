# jamlay: build the library's cells, sign them off, and run the tests

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install cells signoff test pending clean rules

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

# own layout rules on library.cells, or on some of them with RULE_CELLS="a b"
RULES = $(PY) rules/check.py --library signoff/primitives.toml $(if $(RULE_CELLS),--cells "$(RULE_CELLS)")

rules: cells
	$(RULES)

signoff: cells
	signoff run signoff/primitives.toml

test: cells
	$(PY) -m pytest -q
	$(RULES)
	signoff run signoff/primitives.toml

pending:
	@echo "open rows of signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
