# RHIPS flow

PYTHON ?= python3
CONFIG := signoff/pwm_pixel.toml

.PHONY: all cells netlist stimulus tables tables-rebuilt size sizing-rebuilt size-verify models models-check test \
	unit signoff lines column-load retention-full current-full array16 array-droop code-report pending clean

all: cells tables-rebuilt sizing-rebuilt size-verify signoff

cells:
	$(PYTHON) -m rhips cells

netlist:
	$(PYTHON) -m rhips cells --netlist-only

stimulus:
	$(PYTHON) -m rhips stimulus --rows 2 --steps 4096 --out build/stimulus/pixel_frame.spice

tables:
	$(PYTHON) -m rhips tables --out tables

tables-rebuilt:
	$(PYTHON) -m rhips tables --out build/tables

size:
	$(PYTHON) -m rhips size --report doc/sizing.md

sizing-rebuilt:
	$(PYTHON) -m rhips size --out build/sizing/pwm_pixel.toml --report build/sizing/derivation.md

size-verify: stimulus
	$(PYTHON) -m rhips size --verify --report build/sizing/verify.md

models:
	$(PYTHON) -m rhips models

models-check: cells stimulus
	signoff extract $(CONFIG) pwm_pixel
	$(PYTHON) -m rhips models --check --extracted build/extracted/pwm_pixel.spice --report build/models/check.md

unit: cells stimulus
	$(PYTHON) -m pytest -q tests

signoff: cells stimulus tables-rebuilt sizing-rebuilt
	signoff run $(CONFIG)

test: signoff unit size-verify

lines: cells
	signoff extract $(CONFIG) pwm_tile4 pwm_array8 pwm_array16
	$(PYTHON) -m rhips.measure.lines build/extracted/pwm_tile4.spice build/extracted/pwm_array8.spice \
		build/extracted/pwm_array16.spice

column-load: lines
	$(PYTHON) -m rhips.measure.lines build/extracted/pwm_array16.spice --column-load benches/tile4_column_load.spice
	$(PYTHON) -m rhips.measure.lines build/extracted/pwm_array16.spice --column-load benches/array8_column_load.spice \
		--rows 8 --columns 8

# Runs outside CI on the extracted pixel, whose results the README records
retention-full: cells
	signoff extract $(CONFIG) pwm_pixel
	$(PYTHON) -m rhips bench retention --set full_grid=1 --corner tt --corner ss --corner ff --temp 27 --temp 85 \
		--show grid_stop_ms,hold_ms,hold0_ms,wwl_slip_ns
	$(PYTHON) -m rhips bench retention --set full_grid=1 --corner tt --corner ss --corner ff --vdd 3.0 \
		--show grid_stop_ms,hold_ms,hold0_ms,wwl_slip_ns
	$(PYTHON) -m rhips bench retention_lit --set full_grid=1 --corner tt --corner ss --corner ff \
		--show grid_stop_ms,hold_ms,hold0_ms,wwl_slip_ns

current-full: cells stimulus
	signoff extract $(CONFIG) pwm_pixel
	$(PYTHON) -m rhips bench current --corner tt --show fire_us,window
	$(PYTHON) -m rhips.measure.current build/runs/bench_current_tt_27_3.3v/run.log
	$(PYTHON) -m rhips bench current --corner tt --set window=4098u --set static_from=4082u --show fire_us,window
	$(PYTHON) -m rhips.measure.current build/runs/bench_current_tt_27_3.3v_window4098u_static_from4082u/run.log

array16: cells
	signoff sim signoff/arrays.toml array16 --corner tt --out build/array16

array-droop: cells
	signoff sim $(CONFIG) array --corner tt --out build/array_c
	signoff extract signoff/array_rc.toml pwm_array8 --out build/array_rc --to build/array_rc/extracted
	$(PYTHON) -m rhips.measure.droop build/array_rc/extracted/pwm_array8.spice \
		--table build/array_c/spec/array/tt/array/supply.txt

code-report:
	$(PYTHON) -m rhips.measure.code_report build/signoff/pwm_pixel/spec/code --out doc/code_check.md

# The run's commit is read from the project root that its benches ran in, unless COMMIT names it
DATASHEET_RUN ?= build/signoff/pwm_pixel
.PHONY: datasheet
datasheet:
	$(PYTHON) -m rhips datasheet $(DATASHEET_RUN) $(if $(COMMIT),--commit $(COMMIT)) $(if $(GDS),--gds $(GDS)) \
		$(if $(NOTE),--note "$(NOTE)")

.PHONY: study
study:
	$(PYTHON) -m rhips study --out doc/study.md

.PHONY: verilog-test
verilog-test:
	$(PYTHON) -m rhips.verilog --pattern tests/fixtures/pattern_tt_words.txt

pending:
	@cat signoff/pending

clean:
	rm -rf build
