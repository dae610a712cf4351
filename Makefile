# Wardix library build and checks

export PDK := ihp-sg13g2

ifneq ($(wildcard .venv/bin/python),)
PYTHON ?= .venv/bin/python
else
PYTHON ?= python3
endif

# cells/, lef/ and signoff/ are also folders, so every target must be phony
.PHONY: all cells lef views unit signoff pending test clean

# test runs its parts in order, even under -j
.NOTPARALLEL: test

all: cells lef

cells:
	$(PYTHON) -m wardix.build gds --out build/gds

lef: cells
	$(PYTHON) -m wardix.build lef --gds build/gds --out build/lef

# after a layout change only, then commit lef/
views: lef
	cp build/lef/*.lef lef/

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/wardix.toml

pending:
	@echo "Open items in signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

test: all unit signoff pending

clean:
	rm -rf build
