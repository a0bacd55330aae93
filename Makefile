# ------------------------------------------------------------------
# Makefile   build, demo, check and tables of sram16x16
# ------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sram16x16.toml
export TMPDIR ?= /tmp

NETLISTS := build/rtl/sram_ctrl.sp build/spice/bitcell_aged.sp

.PHONY: all build netlists demo check test signoff tables clean

all: build

build: netlists $(NETLISTS)

# typed-out netlists, committed beside their scripts
netlists: spice/array16x16.sp spice/sram16x16.sp

spice/array16x16.sp: spice/array16x16.py
	$(PYTHON) $<

spice/sram16x16.sp: spice/sram16x16.py
	$(PYTHON) $<

# control logic in kit cells
build/rtl/sram_ctrl.json: rtl/sram_ctrl.sv rtl/synth.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/sram_ctrl.sp: build/rtl/sram_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

# aged view of the cell for the cell benches
build/spice/bitcell_aged.sp: spice/bitcell.sp retain/ageing.py
	mkdir -p build/spice
	$(PYTHON) -m retain.ageing cell $< $@ --side q --name bitcell_aged --param aged

demo: build
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

check: test signoff

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
