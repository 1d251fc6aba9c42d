# Build and test entry points of the lagless two-step ADC.

PYTHON ?= python3
SEQ_DIR := build/seq
SEQ_SO := $(SEQ_DIR)/ltadc_seq.so
RTL := rtl/ltadc_seq.sv rtl/ltadc_seq_cosim.sv

.PHONY: all seq lint test demo signoff logic-reset clean

all: seq

seq: $(SEQ_SO)

# vlnggen names the library after the first *.v argument; with .sv sources it writes ".so".
# Its shim takes ports in the order of outputs.h, so that order is checked here.
$(SEQ_SO): $(RTL)
	rm -rf $(SEQ_DIR) && mkdir -p $(SEQ_DIR)
	cd $(SEQ_DIR) && ngspice -b vlnggen -- --top-module ltadc_seq_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $(SEQ_DIR)/.so || { cat $(SEQ_DIR)/vlnggen.log; exit 1; }
	grep -q '^VL_DATA(8,din,5,0)$$' $(SEQ_DIR)/_obj_dir/inputs.h
	printf 'code\nctrl\n' > $(SEQ_DIR)/order.expected
	sed -n 's/^VL_DATA([0-9]*,\([a-z]*\),.*/\1/p' $(SEQ_DIR)/_obj_dir/outputs.h > $(SEQ_DIR)/order.found
	cmp $(SEQ_DIR)/order.expected $(SEQ_DIR)/order.found
	mv $(SEQ_DIR)/.so $@

lint:
	verilator --lint-only -Wall --top-module ltadc_seq_cosim $(RTL)

test: seq lint
	$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	$(PYTHON) -m pytest -q tests

# Prints unknown_outputs for the sign-off row logic_reset.
logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset.vvp rtl/ltadc_seq.sv tests/logic/ltadc_seq_reset_tb.sv
	vvp -n build/logic/reset.vvp

demo: seq
	signoff sim signoff/adc.toml function --corner tt

signoff: seq
	signoff run signoff/adc.toml

clean:
	rm -rf build
