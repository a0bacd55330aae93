# ------------------------------------------------------------------
# Makefile   build, demo, check and tables of sram16x16
# ------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/sram16x16.toml
export TMPDIR ?= /tmp

# Magic, which signoff runs to extract the drawn blocks, crashes where HOME
# is unset, so a user without one gets a folder under build/.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

# ==================================================================
# Python packages
# ==================================================================
# numpy, gdstk and pytest go into a virtual environment under build/, so
# that neither root nor a HOME is needed. It comes first on PATH, because
# signoff starts the command benches as python3.

VENV     := $(CURDIR)/build/venv
PACKAGES := numpy gdstk pytest
PYTHON   := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

$(VENV)/installed:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir $(PACKAGES)
	touch $@

venv: $(VENV)/installed

NETLISTS := build/rtl/sram_ctrl.sp build/spice/bitcell_aged.sp

all: build

build: venv netlists $(NETLISTS) layouts

# typed-out netlists, committed beside their scripts
netlists: spice/array16x16.sp spice/sram16x16.sp

spice/array16x16.sp: spice/array16x16.py | $(VENV)/installed
	$(PYTHON) $<

spice/sram16x16.sp: spice/sram16x16.py | $(VENV)/installed
	$(PYTHON) $<

# control logic in kit cells
build/rtl/sram_ctrl.json: rtl/sram_ctrl.sv rtl/synth.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/sram_ctrl.sp: build/rtl/sram_ctrl.json rtl/spice_netlist.py | $(VENV)/installed
	$(PYTHON) rtl/spice_netlist.py $< $@

# aged view of the cell for the cell benches
build/spice/bitcell_aged.sp: spice/bitcell.sp retain/ageing.py | $(VENV)/installed
	mkdir -p build/spice
	$(PYTHON) -m retain.ageing cell $< $@ --side q --name bitcell_aged --param aged

# drawn blocks, built from their scripts
BLOCKS  := array16x16 replica_column sense_amp
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)

layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.py $(wildcard layout/*.py) | $(VENV)/installed
	$(PYTHON) $<

demo: build
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

test: build
	$(PYTHON) -m pytest -q tests

rules: layouts
	$(PYTHON) layout/rules.py $(LAYOUTS)

# each drawn block alone; the macro extracts them again for its own benches
BLOCK_RUNS := $(BLOCKS:%=block-%)

blocks: $(BLOCK_RUNS)

$(BLOCK_RUNS): block-%: build
	$(SIGNOFF) run signoff/$*.toml

# signoff gives each planted fault its cores divided by the number of
# faults. Twice the machine's cores gives each of the six faults two, so
# the word-line faults run their ten decks two at a time; the main runs
# then share the cores two to one.
SIGNOFF_CORES ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_CORES)

yield: venv
	$(PYTHON) -m retain.yield_report build/signoff/sram16x16/spec/values.csv

# The tests, the rule measurement and the block runs do not wait for the
# macro, whose benches keep the cores busy for most of the run. They run
# beside it at a lower priority, and each one's output is kept together.
SIDE_JOBS := test rules $(BLOCK_RUNS)

check: build
	$(MAKE) --no-print-directory -j $(words signoff $(SIDE_JOBS)) --output-sync=target \
	    signoff $(SIDE_JOBS:%=nice-%)
	$(MAKE) --no-print-directory yield

$(SIDE_JOBS:%=nice-%): nice-%:
	nice -n 10 $(MAKE) --no-print-directory $*

# control logic through the kit's OpenROAD flow
flow:
	flow/run.sh build/flow

# ==================================================================
# Longer runs outside CI
# ==================================================================
# Their results are recorded in doc/, failures too.

CROSS_BENCHES ?= snm write_margin wl_mismatch wl_level sense
CROSS_OUT     ?= build/crossings
CROSS_FLAGS   ?=

crossings: build
	mkdir -p $(CROSS_OUT)
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) $(CROSS_FLAGS) --corner ss --out $(CROSS_OUT)/ss_1v08_0c \
	    2>&1 | tee $(CROSS_OUT)/ss_1v08_0c.log
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) $(CROSS_FLAGS) --corner ff --at vdd=1.08 --out $(CROSS_OUT)/ff_1v08_85c \
	    2>&1 | tee $(CROSS_OUT)/ff_1v08_85c.log
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) $(CROSS_FLAGS) --corner fs --at vdd=1.32 --at temp=0 --out $(CROSS_OUT)/fs_1v32_0c \
	    2>&1 | tee $(CROSS_OUT)/fs_1v32_0c.log
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) $(CROSS_FLAGS) --corner sf --at temp=85 --out $(CROSS_OUT)/sf_1v08_85c \
	    2>&1 | tee $(CROSS_OUT)/sf_1v08_85c.log
	-$(SIGNOFF) sim crossings/sram16x16.toml $(CROSS_BENCHES) $(CROSS_FLAGS) --corner ss_bcs,ff_wcs --out $(CROSS_OUT)/wires \
	    2>&1 | tee $(CROSS_OUT)/wires.log

wm300: build
	$(SIGNOFF) sim $(CONFIG) write_margin --corner sf --samples 300 --out build/wm300 2>&1 | tee build/wm300.log
	$(PYTHON) doc/record_run.py "make wm300" build/wm300.log build/wm300 > doc/write_margin_300.rst

tables: venv
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# datasheet tables and curves from the last sign-off run; RUN names it
RUN ?= $(error give the run, for example RUN="CI run of commit 0123abc")

datasheet: venv
	$(PYTHON) doc/datasheet_tables.py "$(RUN)"

# needs matplotlib, which CI does not install
curves: build
	$(PYTHON) doc/curves.py

clean:
	rm -rf build

.PHONY: all venv build netlists layouts demo check test rules signoff blocks $(BLOCK_RUNS) yield \
        $(SIDE_JOBS:%=nice-%) flow crossings wm300 tables curves datasheet clean
