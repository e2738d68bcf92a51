# slipflop build

KIT ?= $(PDK_ROOT)/ihp-sg13g2
KLAYOUT ?= klayout
PYTHON ?= python3
CONFIG := signoff/slipflop.toml
CELLS := sf_buf_1 sf_bias
BUILD := build

export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

.PHONY: all views gds lef extract verilog signoff test clean

all: views signoff

views: gds lef verilog

gds:
	$(KLAYOUT) -zz -r slipflop/build.py -rd cells="$(CELLS)" -rd out=$(BUILD)/gds

lef: gds
	$(PYTHON) -m slipflop.lef --out $(BUILD)/lef --site $(BUILD)/lef/sf_site.lef $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)

extract: gds
	signoff extract $(CONFIG) $(CELLS)

verilog:
	@echo "verilog: committed models in verilog/ are hand-written for cells without timing"

signoff: gds lef
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
