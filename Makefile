# RHIPS flow

PYTHON ?= python3
CONFIG := signoff/pwm_pixel.toml

.PHONY: all cells netlist tables tables-rebuilt models models-check test unit signoff pending clean

all: cells tables-rebuilt models-check signoff

cells:
	$(PYTHON) -m rhips cells

netlist:
	$(PYTHON) -m rhips cells --netlist-only

tables:
	$(PYTHON) -m rhips tables --out tables

tables-rebuilt:
	$(PYTHON) -m rhips tables --out build/tables

models:
	$(PYTHON) -m rhips models

models-check:
	$(PYTHON) -m rhips models --check --report build/models/check.md

unit: cells
	$(PYTHON) -m pytest -q tests

signoff: cells tables-rebuilt
	signoff run $(CONFIG)

test: unit models-check signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
