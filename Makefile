# RHIPS flow

PYTHON ?= python3
CONFIG := signoff/pwm_pixel.toml

.PHONY: all cells netlist test unit signoff pending clean

all: cells signoff

cells:
	$(PYTHON) -m rhips cells

netlist:
	$(PYTHON) -m rhips cells --netlist-only

unit: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

test: unit signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
