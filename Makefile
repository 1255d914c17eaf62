# outputtanksizer
PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all install tables build netlist layout handcalc test signoff clean

all: build

install:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .

tables: install
	$(PYTHON) -m outputtanksizer tables

build: tables
	$(PYTHON) -m outputtanksizer build

netlist:
	$(PYTHON) -m outputtanksizer netlist

layout:
	$(PYTHON) -m outputtanksizer layout

handcalc:
	$(PYTHON) -m outputtanksizer handcalc


test: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bpamp.toml

clean:
	rm -rf build
