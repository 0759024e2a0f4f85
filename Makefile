# aarlogtune build and checks

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
PYTHON    ?= python3
BUILD     := build/rtl

RTL   := rtl/tune_sar.sv
COSIM := rtl/tune_sar_cosim.sv
BENCH := rtl/tune_sar_tb.sv

.PHONY: all rtl logic test clean

all: rtl

rtl: $(BUILD)/tune_sar.lint $(BUILD)/tune_sar_cosim.vvp $(BUILD)/tune_sar_tb.vvp

$(BUILD)/tune_sar.lint: $(RTL) $(COSIM) | $(BUILD)
	$(VERILATOR) --lint-only -Wall --top-module tune_sar_cosim $(RTL) $(COSIM)
	touch $@

$(BUILD)/tune_sar_cosim.vvp: $(RTL) $(COSIM) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tune_sar_cosim -o $@ $(RTL) $(COSIM)

$(BUILD)/tune_sar_tb.vvp: $(RTL) $(BENCH) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tune_sar_tb -o $@ $(RTL) $(BENCH)

$(BUILD):
	mkdir -p $@

logic: $(BUILD)/tune_sar_tb.vvp
	$(VVP) -n $<

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
