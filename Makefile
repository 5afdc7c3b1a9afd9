# rasp-keeper build
PYTHON ?= python3
IVERILOG ?= iverilog
COSIM := build/cosim

# The table comes from the block runs' CSVs. A harness test without them can use
# TABLE=$(COSIM)/refresh_table_test.sv, made from the generator's own test cases.
TABLE ?= rtl/refresh_table.sv
RTL := $(filter-out rtl/refresh_table.sv,$(wildcard rtl/*.sv)) $(TABLE)
# the logic and model benches run in Icarus alone and need no d_cosim build
ICARUS_ONLY := benches/logic_tb.sv benches/logic_reset_tb.sv benches/model_macro_tb.sv
COSIM_TOPS := $(patsubst benches/%.sv,$(COSIM)/%.vvp,$(filter-out $(ICARUS_ONLY),$(wildcard benches/*_tb.sv)))

.PHONY: all cosim layout kit-cells table test pytest signoff sim netlists crossings coldcal-crossings hold-disturbed

all: cosim

cosim: $(COSIM_TOPS)

$(COSIM)/%_tb.vvp: benches/%_tb.sv benches/host.sv $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -Wall -s $*_tb -o $@ $< benches/host.sv $(RTL)

table: rtl/refresh_table.sv

rtl/refresh_table.sv: tools/make_table.py tools/detector_study.csv tools/retention.csv tools/search_error.csv
	$(PYTHON) tools/make_table.py --detector tools/detector_study.csv --retention tools/retention.csv --search-error tools/search_error.csv --out $@

$(COSIM)/refresh_table_test.sv: tools/make_table.py tests/cases/table_detector.csv tests/cases/table_retention.csv | $(COSIM)
	$(PYTHON) tools/make_table.py --detector tests/cases/table_detector.csv --retention tests/cases/table_retention.csv --out $@

$(COSIM):
	mkdir -p $@

# generated netlists, committed beside their generators
netlists:
	$(PYTHON) tools/make_top.py > circuits/rasp_keeper.sp
	$(PYTHON) tools/make_array.py
	$(PYTHON) tools/make_detector.py

pytest:
	$(PYTHON) -m pytest -q tests

# drawn blocks, from their Magic scripts into build/layout/
layout:
	sh layout/build.sh

# the kit standard cells, extracted from the kit's layouts, for the schematic blocks that use them
kit-cells:
	$(PYTHON) tools/kit_cells.py

# the whole sign-off, every configuration in signoff/ but the crossings; the last line of each
# is its verdict, and only SIGNOFF PASS is signed off
SIGNOFF_CONFIGS := signoff/rasp_keeper.toml signoff/gc_array.toml signoff/sense_column.toml

signoff: cosim layout kit-cells
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: cosim pytest signoff

# the whole macro at typical, with its figures
sim: cosim layout kit-cells
	signoff sim signoff/rasp_keeper.toml macro --corner tt

# Crossings beside the sign-off corners (signoff/crossings.toml), outside CI. Each run's printed
# figures go to build/crossings/BENCH@CORNER.txt; doc/runs.md records them. Use make -j2 or more.
CROSSINGS := build/crossings
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_low_rc ff_high_rc fs_hot_high
CROSSING_BENCHES := bitcell sense_offset margin access detector loop startup
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS)/$(bench)@$(corner).txt))

crossings: $(CROSSING_RUNS)
	@cat $(CROSSING_RUNS)

# the cold-calibration bench at the two crossings that the sign-off corners leave out: fast and hot
# at the low supply end, and the fs corner (each about 40 minutes)
coldcal-crossings: $(CROSSINGS)/coldcal@ff_hot_low.txt $(CROSSINGS)/coldcal@fs.txt
	@cat $^

# a word held at sf, 105 C and 1.98 V while another word is written with 1s every cycle (about
# 2.5 hours)
hold-disturbed: $(CROSSINGS)/hold_disturbed@sf_hot_high.txt
	@cat $^

$(CROSSINGS)/%.txt: cosim layout kit-cells | $(CROSSINGS)
	signoff sim signoff/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --samples 0 -j 1 \
		--out $(CROSSINGS)/$* > $@.log 2>&1
	grep -v '^Not a sign-off' $@.log > $@

$(CROSSINGS):
	mkdir -p $@

# cal_ctrl through the stock OpenROAD flow into build/flow/, with its routing violations and its
# slack at the slow and fast corners, on 2 cores
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# Retention distributions of the real-number model at 105 C: the block runs of benches/model.py at
# every process and both supply ends, then 256 cells with mismatch on each parameter set, on 2 cores
RETENTION := build/retention_model

.PHONY: retention
retention: layout kit-cells
	signoff sim signoff/rasp_keeper.toml model_parameters --corner tt,ss,ff,sf,fs --at vdd=1.62,1.98 --at temp=105 \
		--samples 0 -j 2 --out $(RETENTION)/signoff
	$(PYTHON) tools/retention_model.py $(RETENTION)/signoff --expect 10 --jobs 2 --workdir $(RETENTION)/model \
		--output doc/retention_model.csv

# The whole-macro model (cal_ctrl, the detector model, the array model) at one corner of a finished
# `make retention`, for example `make model-macro MODEL_PROCESS=sf MODEL_VDD=1.62`. The detector
# calibrates at CAL_TEMP and the array holds at 105 C. STRETCH holds each pattern for that many
# calibrated intervals.
MODEL_PROCESS ?= tt
MODEL_VDD ?= 1.98
CAL_TEMP ?= 105.0
STRETCH ?= 1
MODEL_SOURCES := model/model_parameters.sv model/detector_flip.sv model/detector_model.sv model/gc_cell_model.sv \
	model/sense_model.sv model/array_model.sv model/rasp_keeper_model.sv rtl/cal_ctrl.sv $(TABLE)
MODEL_PARAMETERS := $(RETENTION)/signoff/spec/model_parameters/$(MODEL_PROCESS)_temp_105.0_vdd_$(MODEL_VDD)/model_params.txt

.PHONY: model-macro
model-macro:
	@test -f $(MODEL_PARAMETERS) || { echo "no $(MODEL_PARAMETERS): run make retention first" >&2; exit 1; }
	mkdir -p build/model_macro
	$(IVERILOG) -g2012 -Wall -s model_macro_tb -o build/model_macro/$(MODEL_PROCESS)_$(MODEL_VDD).vvp \
		-P'model_macro_tb.PROCESS="$(MODEL_PROCESS)"' -Pmodel_macro_tb.VDD_V=$(MODEL_VDD) -Pmodel_macro_tb.TEMP_C=$(CAL_TEMP) \
		-Pmodel_macro_tb.STRETCH=$(STRETCH) benches/model_macro_tb.sv $(MODEL_SOURCES)
	vvp -n build/model_macro/$(MODEL_PROCESS)_$(MODEL_VDD).vvp +model_parameters=$(abspath $(MODEL_PARAMETERS))
