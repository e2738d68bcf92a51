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

.PHONY: all views gds lef lef-commit block extract lib lib-commit verilog verilog-commit temperature temperature-commit toggle toggle-commit headroom hookup select-skew cases crosscheck bench-compare checks signoff test clean

all: views signoff

views: gds lef block lib verilog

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

FLOW_HOME ?= /opt/orfs/flow

# placed and routed block on the committed LEF, streamed with the cells' GDS, timed with the
# committed Liberty; outputs in build/block
BLOCK := $(BUILD)/block
BLOCK_PHYSICAL := sf_tap sf_fill_2 sf_fill_1
BLOCK_LEFS := $(BLOCK)/tech.lef lef/sf_site.lef $(foreach c,$(CELLS),lef/$(c).lef)
BLOCK_ENV := BLOCK_DIR=$(BLOCK) TECH_LEF=$(BLOCK)/tech.lef CELL_LEFS="$(wordlist 2,1000,$(BLOCK_LEFS))" \
	VERILOG=flow/block.v TAP_CELL="$(filter sf_tap,$(CELLS))" FILL_CELLS="$(filter sf_fill_2 sf_fill_1,$(CELLS))" \
	RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
OPENROAD ?= openroad
STA ?= sta

block: gds $(VENV)/ready
	mkdir -p $(BLOCK)
	$(PYTHON) flow/netcheck.py flow/block.v --lef $(wordlist 2,1000,$(BLOCK_LEFS)) \
		--cells "$(filter-out $(BLOCK_PHYSICAL),$(CELLS))"
	$(PYTHON) flow/techlef.py $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(BLOCK)/tech.lef
	$(BLOCK_ENV) $(OPENROAD) -no_init -exit -log $(BLOCK)/place.log flow/place.tcl > /dev/null
	$(OPENROAD) -python -exit flow/bias.py offset $(BLOCK)/1_place.odb $(BLOCK)/straps.tcl
	$(BLOCK_ENV) $(OPENROAD) -no_init -exit -log $(BLOCK)/grid.log flow/grid.tcl > /dev/null
	$(OPENROAD) -python -exit flow/bias.py draw $(BLOCK)/2_grid.odb $(BLOCK)/3_bias.odb --report $(BLOCK)/bias.txt
	$(BLOCK_ENV) $(OPENROAD) -no_init -threads 1 -exit -log $(BLOCK)/route.log flow/route.tcl > /dev/null
	$(KLAYOUT) -zz -r flow/stream.py -rd def_file=$(BLOCK)/6_final.def -rd out=$(BLOCK)/6_final.gds \
		-rd gds="$(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)" -rd lefs="$(BLOCK_LEFS)" \
		-rd map_file=flow/sg13g2.map -rd top=slipflop_block
	for corner in tt ss; do \
		BLOCK_DIR=$(BLOCK) LIB=lib/slipflop_$$corner.lib CORNER=$$corner SDC=flow/block.sdc \
			$(STA) -no_init -exit flow/timing.tcl > $(BLOCK)/timing_$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) flow/timing.py --sdc flow/block.sdc --lib tt=lib/slipflop_tt.lib --lib ss=lib/slipflop_ss.lib \
		--out $(BLOCK)/timing.csv $(BLOCK)/timing_tt.log $(BLOCK)/timing_ss.log

extract: gds
	signoff extract $(CONFIG) $(CELLS)

# Liberty from ngspice on the extracted netlists; signoff's rebuilt check compares build/lib with lib/
# sf_sdff_1 is not characterised until its runs fit the CI budget (signoff/pending, plan:lib:sf_sdff_1)
UNCHARACTERISED := sf_sdff_1
LIB_CELLS := $(filter-out $(UNCHARACTERISED),$(CELLS))

lib: extract $(VENV)/ready
	$(PYTHON) -m characterize.liberty --cells "$(LIB_CELLS)" --out $(BUILD)/lib --work $(BUILD)/lib/runs --workers $(JOBS)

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

signoff: gds lef block extract lib verilog
	signoff run $(CONFIG)

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# own rail checks of the routed block: peak Metal1 rail current and VEE drop, into build/block/rails.txt
# The fill cells hold no devices and sf_tap only gate capacitors on VBIAS and VCAS, so none of them
# draws supply current.
BLOCK_DEF ?= $(BUILD)/block/6_final.def
.PHONY: block-checks
block-checks: $(VENV)/ready
	$(PYTHON) -m flow.rail_check --def $(BLOCK_DEF) --lib lib/slipflop_ff.lib \
		--lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(wildcard lef/*.lef) \
		--passive sf_fill_1 sf_fill_2 sf_tap --report $(BUILD)/block/rails.txt
