# RHIPS flow

PYTHON ?= python3
CONFIG := signoff/pwm_pixel.toml

.PHONY: all cells netlist tables tables-rebuilt size sizing-rebuilt size-verify models models-check test unit \
	signoff lines pending clean

all: cells tables-rebuilt sizing-rebuilt size-verify signoff

cells:
	$(PYTHON) -m rhips cells

netlist:
	$(PYTHON) -m rhips cells --netlist-only

tables:
	$(PYTHON) -m rhips tables --out tables

tables-rebuilt:
	$(PYTHON) -m rhips tables --out build/tables

size:
	$(PYTHON) -m rhips size --report doc/sizing.md

sizing-rebuilt:
	$(PYTHON) -m rhips size --out build/sizing/pwm_pixel.toml --report build/sizing/derivation.md

size-verify:
	$(PYTHON) -m rhips size --verify --report build/sizing/verify.md

models:
	$(PYTHON) -m rhips models

models-check:
	$(PYTHON) -m rhips models --check --report build/models/check.md

unit: cells
	$(PYTHON) -m pytest -q tests

signoff: cells tables-rebuilt sizing-rebuilt
	signoff run $(CONFIG)

test: unit size-verify signoff

lines: cells
	signoff extract $(CONFIG) pwm_tile4 pwm_array8 pwm_array16
	$(PYTHON) -m rhips.measure.lines build/extracted/pwm_tile4.spice build/extracted/pwm_array8.spice \
		build/extracted/pwm_array16.spice

pending:
	@cat signoff/pending

clean:
	rm -rf build
