# outputtanksizer
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2

.PHONY: all install tables size build netlist layout test signoff clean

all: build

# Install into a virtual environment of the checkout, because a distribution's
# Python refuses installs of its own (PEP 668). An environment without pip is
# made again, and the stamp is renewed when the package's dependencies change.
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m pip --version >/dev/null 2>&1 || $(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .
	touch $@

tables: install
	$(PYTHON) -m outputtanksizer tables

# size the core for the default target table, then draw and netlist it
size: tables
	$(PYTHON) -m outputtanksizer size

build: size
	$(PYTHON) -m outputtanksizer build

netlist: install
	$(PYTHON) -m outputtanksizer netlist

layout: install
	$(PYTHON) -m outputtanksizer layout

test: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bpamp.toml

clean:
	rm -rf build
