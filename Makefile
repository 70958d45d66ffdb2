# MAARC build and test entry points

PYTHON ?= python3
IVERILOG ?= iverilog
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/maarc_sequencer.sv rtl/maarc_column_latch.sv rtl/maarc_cosim.sv

.PHONY: all rtl tables channel test signoff pending clean

all: rtl

# Icarus image for the channel bench's d_cosim
rtl: build/rtl/maarc_cosim.vvp

build/rtl/maarc_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s maarc_cosim $(RTL)

# gm/ID and delay tables from the kit
tables:
	$(PYTHON) -m maarc.sizing.gmid
	$(PYTHON) -m maarc.sizing.delay

# the channel at typical: the ten codes, their ideal levels and the code error in steps
channel: rtl
	signoff sim signoff/maarc.toml channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
