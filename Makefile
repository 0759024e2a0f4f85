# aarlogtune build and checks

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
PYTHON    ?= python3
BUILD     := build/rtl

RTL   := rtl/tune_sar.sv
COSIM := rtl/tune_sar_cosim.sv
BENCH := rtl/tune_sar_tb.sv

.PHONY: all setup rtl model model-records logic flow pytest calibrate plots test crossed layout layout-plot clean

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

# Verilog-A model of the filter, compiled for ngspice
OPENVAF ?= openvaf

model: build/model/filter.osdi

build/model/filter.osdi: model/filter.va
	mkdir -p build/model
	$(OPENVAF) model/filter.va -o $@

logic: $(BUILD)/tune_sar_tb.vvp
	$(VVP) -n $<

# tune_sar through the stock OpenROAD flow, with slack at each Liberty corner
flow:
	flow/run.sh

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

setup:
	tools/setup.sh

pytest: setup rtl model
	$(PYTHON) -m pytest -q tests

# The calibration at the typical corner on transistors
calibrate: setup rtl layout
	signoff sim signoff/aarlogtune.toml calibrate --corner typical

# Datasheet plots from the typical calibration run
plots: calibrate
	$(PYTHON) tools/plots.py calibrate build/signoff/aarlogtune.sim.calibrate

# Crossed corners, outside CI: every crossing of process, supply and temperature and the crossed
# passives, each with the blocks' benches, IMD and a calibration. A bench that fails to run leaves its
# cells empty in the table.
CROSSED_CORNERS   := typical_cold_low,typical_cold_high,typical_hot_low,typical_hot_high,slow_cold_high,slow_hot_low,slow_hot_high,fast_cold_low,fast_cold_high,fast_hot_low,typical_passives_fast,typical_passives_slow,slow_cold_passives_fast,fast_hot_passives_slow
CROSSED_BENCHES   := comparator dac startup stability headroom ac imd
CROSSED_CALIBRATE ?= $(CROSSED_CORNERS)

crossed: setup rtl layout
	mkdir -p build/crossed
	git rev-parse --short HEAD > build/crossed/commit
	-signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 4 --out build/crossed/blocks
	-signoff sim corners/crossed.toml calibrate --corner $(CROSSED_CALIBRATE) --samples 0 -j 4 --out build/crossed/calibrate
	$(PYTHON) tools/crossed.py --commit $$(cat build/crossed/commit) build/crossed/blocks build/crossed/calibrate \
		> build/crossed/table.rst
	mv build/crossed/table.rst doc/crossed_corners.rst

# Records on the model, outside CI: each corner's fit from the model bench, then calibrated f0 over
# the whole code range and IMD against level on the model alone
MODEL_RUNS ?= build/records/model

model-records: setup rtl model layout
	signoff sim signoff/aarlogtune.toml model --corner typical,slow_cold,fast_hot --samples 0 -j 1 --out $(MODEL_RUNS)
	$(PYTHON) tools/model_records.py --commit $$(git rev-parse --short HEAD) $(MODEL_RUNS)/spec/model \
		> build/records/model_records.rst
	mv build/records/model_records.rst doc/model_records.rst

# Drawn layout of the core, from its script
KLAYOUT ?= klayout

layout: build/layout/filter_core.gds

build/layout/filter_core.gds: layout/filter_core.py cells/filter_core.spice cells/integrator.spice \
		cells/splitter.spice cells/cmfb.spice cells/expander.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/filter_core.py -rd output=build/layout

# Picture of the drawn core for the documents
layout-plot: layout
	$(KLAYOUT) -zz -r tools/layout_png.py -rd gds=build/layout/filter_core.gds -rd png=doc/plots/filter_core_layout.png

# What CI runs: the tests, then every sign-off configuration whole, then the open items
test: pytest layout model
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending || status=1; exit $$status

clean:
	rm -rf build
