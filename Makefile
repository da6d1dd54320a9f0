# nemtrim build

BUILD := build
IVERILOG := iverilog -g2012
RTL := rtl/sar_controller.sv
PYTHON_EXE ?= python3

.PHONY: all rtl layout extract layout-plot test test-sar trim-cases trim-mismatch decision-port crossings plots noise-breakdown dac-mismatch datasheet datasheet-plots model-compare flow flow-plot signoff clean

all: rtl layout extract

rtl: $(BUILD)/rtl/sar_cosim.vvp $(BUILD)/rtl/sar_controller_tb.vvp

$(BUILD)/rtl/sar_cosim.vvp: rtl/sar_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $^

$(BUILD)/rtl/sar_controller_tb.vvp: tb/sar_controller_tb.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $^

layout: $(BUILD)/layout/lna_core.gds

$(BUILD)/layout/lna_core.gds: layout/lna_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/lna_core.py $@

extract: $(BUILD)/extracted/lna_core_merged.spice

$(BUILD)/extracted/lna_core_merged.spice: $(BUILD)/layout/lna_core.gds circuit/*.sp nemtrim/fingers.py
	signoff extract signoff/lna_core.toml lna_core
	python3 -m nemtrim.fingers $(BUILD)/extracted/lna_core.spice $@

layout-plot: layout
	LAYOUT=$(BUILD)/layout/lna_core.gds PLOT=doc/lna_core.png klayout -zz -r tools/plot_layout.py

test: all
	python3 -m pytest -v tests
	$(MAKE) test-sar

test-sar: $(BUILD)/rtl/sar_controller_tb.vvp
	vvp -n $<

trim-cases: all
	python3 tools/trim_cases.py

trim-mismatch: all
	python3 tools/trim_mismatch.py

decision-port: all
	python3 tools/decision_port.py

crossings: all
	python3 tools/crossings.py

plots: all
	python3 tools/plot_dac.py

datasheet-plots: all
	python3 tools/plot_datasheet.py

# The datasheet from the sign-off output of a whole run (both configurations) in SIGNOFF_RUN
SIGNOFF_RUN ?= $(BUILD)/signoff
datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet: set RUN_NAME to the run that made $(SIGNOFF_RUN)" >&2; exit 1; }
	python3 tools/datasheet.py $(SIGNOFF_RUN) --name "$(RUN_NAME)"

noise-breakdown: all
	python3 tools/noise_breakdown.py

dac-mismatch: all
	python3 tools/dac_mismatch.py

model-compare: all
	python3 tools/model_compare.py

flow:
	bash flow/run.sh

flow-plot:
	$(PYTHON_EXE) tools/plot_controller.py build/flow/results/sky130hd/sar_controller/base/6_final.gds doc/sar_controller.png

signoff: all
	signoff run signoff/nemtrim.toml

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/layout $(BUILD)/extracted
