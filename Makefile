# Build and test entry points of the lagless two-step ADC.

PYTHON ?= python3
SEQ_SO := build/seq/ltadc_seq.so
RTL := rtl/ltadc_seq.sv rtl/ltadc_seq_cosim.sv

# The DC benches let the bias settle before their first conversion themselves, so they take a
# sequencer built with a short reset hold-off. function keeps the product's 80 cycles.
SEQ_SHORT_SO := build/seq_short/ltadc_seq_short.so
SHORT_HOLDOFF_CYCLES := 4

.PHONY: all seq lint test demo signoff logic-reset logic-bench logic-flow clean

all: seq

seq: $(SEQ_SO) $(SEQ_SHORT_SO)

# vlnggen names the library after the first *.v argument; with .sv sources it writes ".so".
# Its shim takes ports in the order of outputs.h, so that order is checked here.
# $(1): extra Verilator arguments
define build_seq
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b vlnggen -- --top-module ltadc_seq_cosim $(1) $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $(@D)/.so || { cat $(@D)/vlnggen.log; exit 1; }
	grep -q '^VL_DATA(8,din,5,0)$$' $(@D)/_obj_dir/inputs.h
	printf 'code\nctrl\n' > $(@D)/order.expected
	sed -n 's/^VL_DATA([0-9]*,\([a-z]*\),.*/\1/p' $(@D)/_obj_dir/outputs.h > $(@D)/order.found
	cmp $(@D)/order.expected $(@D)/order.found
	mv $(@D)/.so $@
endef

$(SEQ_SO): $(RTL)
	$(call build_seq,)

$(SEQ_SHORT_SO): $(RTL)
	$(call build_seq,-GHOLDOFF_CYCLES=$(SHORT_HOLDOFF_CYCLES))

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

# Prints failures for the sign-off row logic_bench: the sequencer around the model with ideal
# parameters and no noise.
logic-bench:
	mkdir -p build/logic
	$(PYTHON) model/ideal_params.py --out build/logic/ideal.txt
	iverilog -g2012 -I model -o build/logic/bench.vvp rtl/ltadc_seq.sv model/ltadc_analog_model.sv tests/logic/ltadc_seq_tb.sv
	vvp -n build/logic/bench.vvp +params=build/logic/ideal.txt

# Prints slack, violations and power of the sequencer routed by the stock OpenROAD flow.
logic-flow:
	flow/run.sh build/flow

demo: seq layout
	signoff sim signoff/adc.toml function --corner tt

signoff: seq layout
	signoff run signoff/core.toml
	signoff run signoff/adc.toml

clean:
	rm -rf build

# Layout test cell: one device of each kind through both DRC decks, LVS and extraction
.PHONY: layout-devices
layout-devices:
	$(PYTHON) layout/ltadc_layout_devices.py build/gds/ltadc_layout_devices.gds
	$(PYTHON) layout/render.py build/gds/ltadc_layout_devices.gds build/gds/ltadc_layout_devices.png
	signoff run tests/cases/layout_devices.toml --only drc,lvs
	signoff extract tests/cases/layout_devices.toml

# Sweeps outside CI. Each prints its figures as a table and fails if any row was missed.
SWEEP_WORKER ?= main
CROSSED_OUT := build/signoff/crossed-$(SWEEP_WORKER)
MISMATCH_OUT := build/signoff/mismatch-$(SWEEP_WORKER).sim.dc_fast

.PHONY: crossed mismatch core-corners dc-cm input-source power-up model-spectrum datasheet-plots

crossed:
	status=0; \
	signoff run sweeps/crossed.toml -v -j 3 -D worker=$(SWEEP_WORKER) || status=$$?; \
	test -s $(CROSSED_OUT)/spec/values.csv || status=1; \
	{ head -n 1 $(CROSSED_OUT)/spec/values.csv; tail -n +2 $(CROSSED_OUT)/spec/values.csv | sort -t, -k1,1 -s; } \
		| column -t -s,; \
	exit $$status

# signoff sim gives only the range of each code over the samples, so the codes of every run
# are listed from its log. The nominal run and the five samples take about 10 minutes side by side.
mismatch: seq layout
	status=0; \
	signoff sim sweeps/mismatch.toml dc_fast -j 6 -D worker=$(SWEEP_WORKER) || status=$$?; \
	test -s $(MISMATCH_OUT)/spec/values.csv || status=1; \
	column -t -s, $(MISMATCH_OUT)/spec/values.csv; \
	echo "codes of the six inputs"; \
	for run in $(MISMATCH_OUT)/spec/dc_fast/*; do \
		codes=$$(grep -E '^code_[1-6] = ' $$run/run.log | awk '{ printf " %d", $$3 }'); \
		echo "$$(basename $$run):$$codes"; \
		test $$(echo $$codes | wc -w) -eq 6 || status=1; \
	done; \
	exit $$status

# The core's 20 mismatch samples at ss_cold and ff_hot, extracted; about 40 runs of a minute.
CORE_CORNERS_OUT := build/signoff/core-corners-$(SWEEP_WORKER).sim.core_offset

core-corners: layout
	status=0; \
	signoff sim sweeps/core_corners.toml core_offset -j 2 -D worker=$(SWEEP_WORKER) || status=$$?; \
	test -s $(CORE_CORNERS_OUT)/spec/values.csv || status=1; \
	column -t -s, $(CORE_CORNERS_OUT)/spec/values.csv; \
	exit $$status

# dc_fast with the input common mode 0.2 V below and above VCM at ss_cold and ff_hot: four
# converter runs of 10 to 15 CPU-minutes, two at a time.
DC_CM_OUT := build/signoff/dc-cm-$(SWEEP_WORKER).sim.dc_fast_cm

dc-cm: seq layout
	status=0; \
	signoff sim sweeps/dc_cm.toml dc_fast_cm -j 2 -D worker=$(SWEEP_WORKER) || status=$$?; \
	test -s $(DC_CM_OUT)/spec/values.csv || status=1; \
	column -t -s, $(DC_CM_OUT)/spec/values.csv; \
	echo "codes of the six inputs"; \
	for run in $(DC_CM_OUT)/spec/dc_fast_cm/*; do \
		codes=$$(grep -E '^code_[1-6] = ' $$run/run.log | awk '{ printf " %d", $$3 }'); \
		echo "$$(basename $$run):$$codes"; \
		test $$(echo $$codes | wc -w) -eq 6 || status=1; \
	done; \
	exit $$status

# The datasheet's largest input source resistance: a full-scale step tracked through it and
# through 25% more, both speeds, at the sign-off corners.
INPUT_SOURCE_OUT := build/signoff/input-source-$(SWEEP_WORKER).sim.input_source+input_source_slow

input-source: layout
	status=0; \
	signoff sim sweeps/input_source.toml input_source input_source_slow -j 2 -D worker=$(SWEEP_WORKER) || status=$$?; \
	test -s $(INPUT_SOURCE_OUT)/spec/values.csv || status=1; \
	column -t -s, $(INPUT_SOURCE_OUT)/spec/values.csv; \
	exit $$status

# Layout of the residue-amplifier core
.PHONY: layout
layout:
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	$(PYTHON) layout/ltadc_core.py build/gds/ltadc_core.gds

.PHONY: layout-png
layout-png: layout
	$(PYTHON) layout/render.py build/gds/ltadc_core.gds doc/ltadc_core.png --width 900

# Power-up with RST_N released at several times (seconds) after VDD reaches 1.62 V, at the
# sign-off corners: twelve fast runs of about 10 CPU minutes and twelve slow runs of 10 to 20.
# Each run's codes and analog codes are listed from its logs.
POWER_UP_FAST_RELEASES ?= 1e-6,5e-6,10e-6,20e-6
POWER_UP_SLOW_RELEASES ?= 1e-6,50e-6,100e-6,200e-6
POWER_UP_OUT := build/signoff/power-up-$(SWEEP_WORKER).sim

power-up: seq layout
	status=0; \
	for speed in fast slow; do \
		case $$speed in fast) releases=$(POWER_UP_FAST_RELEASES) ;; *) releases=$(POWER_UP_SLOW_RELEASES) ;; esac; \
		out=$(POWER_UP_OUT).power_up_$${speed}_release/spec; \
		signoff sim sweeps/power_up.toml power_up_$${speed}_release --at release=$$releases -j 6 \
			-D worker=$(SWEEP_WORKER) || status=$$?; \
		test -s $$out/values.csv || status=1; \
		column -t -s, $$out/values.csv; \
		echo "codes and analog codes of the first three conversions"; \
		for run in $$out/power_up_$${speed}_release/*; do \
			figures=$$(cat $$run/run.log $$run/post.log 2>/dev/null \
				| awk '/^(code|x)_[1-3] = / { printf " %s=%g", $$1, $$3 }'); \
			echo "$$(basename $$run):$$figures"; \
			test $$(echo $$figures | wc -w) -eq 6 || status=1; \
		done; \
	done; \
	exit $$status

# The model's sine figures in both speeds at the three corners (sweeps/model_spectrum.toml).
SPECTRUM_OUT := build/signoff/model-spectrum-$(SWEEP_WORKER).sim.model_spectrum
model-spectrum: seq layout
	signoff sim sweeps/model_spectrum.toml model_spectrum -j 3 -D worker=$(SWEEP_WORKER)
	column -t -s, $(SPECTRUM_OUT)/spec/values.csv

# Plots of the datasheet from a finished run of signoff/adc.toml (ADC_RUN) and a run of
# model_mismatch without mismatch (NOMINAL_RUN), named in the titles by RUN_NAME.
ADC_RUN ?= build/signoff/adc
NOMINAL_RUN ?= build/datasheet/nominal
RUN_NAME ?= local
datasheet-plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/datasheet_plots.py --nominal $(NOMINAL_RUN)/spec/model_mismatch/tt \
		--samples $(ADC_RUN)/spec/model_mismatch --sine $(ADC_RUN)/spec/model/tt --name "$(RUN_NAME)"
