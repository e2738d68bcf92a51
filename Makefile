# slipflop build

KIT ?= $(PDK_ROOT)/ihp-sg13g2
KLAYOUT ?= klayout
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/slipflop.toml

# cells in library order, from the catalogue
CELLS := $(shell python3 -m slipflop.catalog)
ifneq ($(.SHELLSTATUS),0)
$(error python3 -m slipflop.catalog failed, so there is no cell list; see its message above)
endif
ifeq ($(strip $(CELLS)),)
$(error python3 -m slipflop.catalog gave no cells)
endif

BUILD := build
JOBS ?= $(shell nproc)

export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

.PHONY: all views gds lef lef-commit extract lib lib-commit verilog verilog-commit temperature temperature-commit toggle toggle-commit headroom hookup select-skew cases crosscheck bench-compare checks signoff test clean

all: views signoff

views: gds lef lib verilog

gds:
	$(KLAYOUT) -zz -r slipflop/build.py -rd cells="$(CELLS)" -rd out=$(BUILD)/gds

# project's own Python packages, in a virtual environment of its own
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# fresh abstracts go to build/lef; signoff's rebuilt check compares them with lef/
lef: gds $(VENV)/ready
	$(PYTHON) -m slipflop.lef --out $(BUILD)/lef --site $(BUILD)/lef/sf_site.lef $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)

# copy fresh abstracts over the committed ones after a layout change
lef-commit: lef
	cp $(BUILD)/lef/*.lef lef/

extract: gds
	signoff extract $(CONFIG) $(CELLS)

# Liberty from ngspice on the extracted netlists; signoff's rebuilt check compares build/lib with lib/
lib: extract $(VENV)/ready
	$(PYTHON) -m characterize.liberty --out $(BUILD)/lib --work $(BUILD)/lib/runs --workers $(JOBS)

# copy fresh Liberty over the committed files after a design change
lib-commit: lib
	cp $(BUILD)/lib/*.lib lib/

# Verilog models from the committed typical Liberty; the rebuilt check compares build/verilog with verilog/
verilog: $(VENV)/ready
	$(PYTHON) -m characterize.verilog --lib lib/slipflop_tt.lib --out $(BUILD)/verilog

# renew the committed models after lib-commit
verilog-commit: verilog
	cp $(BUILD)/verilog/*.v verilog/

# swing and tree current against temperature; POINTS picks the temperatures
POINTS ?= -40 27 125 150
temperature: extract $(VENV)/ready
	$(PYTHON) -m characterize.temperature --points "$(POINTS)"

# renew the committed table after a design change
temperature-commit: extract $(VENV)/ready
	$(PYTHON) -m characterize.temperature --points "-40 27 125 150" --record none
	cp $(BUILD)/temperature/temperature.csv $(BUILD)/temperature/temperature.rst doc/

# divide-by-two toggle rate of sf_dff_1, checked against the committed table
toggle: extract $(VENV)/ready
	$(PYTHON) -m characterize.toggle --workers 6

# renew the committed table after a design change
toggle-commit: extract $(VENV)/ready
	$(PYTHON) -m characterize.toggle --workers 6 --record none
	cp $(BUILD)/toggle/toggle.csv $(BUILD)/toggle/toggle.rst doc/

headroom: $(VENV)/ready
	$(PYTHON) -m characterize.headroom --workers $(JOBS)

# sf_bias feeding sf_dff_1: fan-out, wake-up and EN sequencing, into doc/hookup.csv
hookup: extract $(VENV)/ready
	$(PYTHON) -m characterize.hookup --workers 2

# select pair of sf_sdff_1 changing with skew while CLK is high, into doc/select_skew.csv and .rst
select-skew: extract $(VENV)/ready
	$(PYTHON) -m characterize.select_skew --workers 3

# the second review's first case must still reproduce on the extracted buffer
cases: extract $(VENV)/ready
	$(PYTHON) -m characterize.cases --workers 2

# second methods for the bench figures that signoff does not measure itself
crosscheck: extract $(VENV)/ready
	$(PYTHON) -m characterize.crosscheck

# one point of every bench both ways, the shared deck against one deck a copy
bench-compare: extract $(VENV)/ready
	$(PYTHON) -m characterize.benches compare --workers 2

# the project's own checks beside signoff, as CI runs them
checks: cases crosscheck bench-compare toggle
	$(MAKE) temperature POINTS="27 125"

signoff: gds lef extract lib verilog
	signoff run $(CONFIG)

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
