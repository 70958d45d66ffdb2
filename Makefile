# MAARC build and test entry points

PYTHON ?= python3
IVERILOG ?= iverilog
JOBS ?= $(shell nproc)
# the drawn blocks' configurations run beside the main one, on one core each, so that the main one's runs
# share 8 cores with two others at most
SMALL_JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/maarc_sequencer.sv rtl/maarc_column_latch.sv rtl/maarc_cosim.sv

.PHONY: all rtl layout images datasheet tables channel crossings flow test signoff pending clean

all: rtl layout

# Icarus image for the channel bench's d_cosim
rtl: build/rtl/maarc_cosim.vvp

build/rtl/maarc_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s maarc_cosim $(RTL)

DRAWN := ramp_dac ramp_ota ramp_integrator comparator_core

# drawn ramp core and comparator: GDS in build/layout, and Magic's netlists with their fingers merged
layout:
	$(PYTHON) layout/ramp_core.py
	$(PYTHON) layout/comparator.py
	signoff extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.merged.spice || exit 1; done
	$(PYTHON) layout/wiring.py build/layout/comparator_core.merged.spice GP/GM G2/G2R D2/D2R D2S/D2RS X/XB
	$(PYTHON) layout/line_loads.py build/layout/comparator_core.gds comparator_core --pitch 5.8 \
		--nets INM VBP AZ_IN AZ_OUT VCM --nodes GP GM --apart INM/GM GM/INM GM/GP GP/INP GP/GM \
		--spice build/layout/line_loads.spice --out build/layout/line_loads.toml

# the PNGs in doc/img, from the same scripts
images:
	$(PYTHON) layout/ramp_core.py --png
	$(PYTHON) layout/comparator.py --png

# the datasheet's plots: the ramp at three corners, the comparator's noise and the model at typical, then the layouts
datasheet: rtl layout images
	signoff sim -j 3 signoff/maarc.toml ramp --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet/ramp
	signoff sim signoff/maarc.toml comparator_noise --corner tt --out build/datasheet/comparator_noise
	signoff sim signoff/maarc.toml model --corner tt --out build/datasheet/model
	$(PYTHON) doc/plots.py

# each block's shortest bench at the crossing corners, outside CI (CROSSINGS=--channel adds the channel)
crossings: rtl layout
	$(PYTHON) benches/crossings.py $(CROSSINGS)

# the logic through the kit's stock OpenROAD flow, outside sign-off
flow:
	flow/run.sh build/flow

# gm/ID and delay tables from the kit
tables:
	$(PYTHON) -m maarc.sizing.gmid
	$(PYTHON) -m maarc.sizing.delay

# the channel at typical: the fourteen codes, their ideal levels, the code error in steps and the margins
channel: rtl layout
	signoff sim signoff/maarc.toml channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		jobs=$(SMALL_JOBS); [ $$name = maarc ] && jobs=$(JOBS); \
		echo "== signoff run -j $$jobs $$config, log in build/logs/signoff-$$name.log"; \
		signoff run -j $$jobs $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
