# Eupnea-Watch build and checks

IVERILOG ?= iverilog
PYTHON ?= python3
DRAWN := ew_core ew_divider ew_stage2 ew_bias ew_hold
CONFIGS := signoff/eupnea.toml $(DRAWN:%=signoff/%.toml)
GDS := $(DRAWN:%=build/gds/%.gds)
RTL := rtl/ew_cal.sv
COSIM := bench/cosim

IMAGES := build/ew_cal_cosim.vvp build/ew_cal_sweep_cal.vvp build/ew_cal_sweep_mismatch.vvp \
	build/ew_cal_sweep_dip.vvp build/ew_cal_sweep_sag.vvp build/ew_cal_sweep_pacal.vvp \
	build/ew_cal_sweep_offset.vvp build/ew_cal_sweep_mismatch_pa.vvp

.PHONY: all deps sim test pytest signoff pending clean

# Python packages that the measurements, the plots, the layout script and their tests import
PACKAGES := "pytest>=7" "numpy>=1.24" "klayout>=0.28" "matplotlib>=3.6"

all: $(IMAGES) $(GDS) build/ew_monitor.osdi

build:
	mkdir -p build

build/ew_cal_cosim.vvp: $(RTL) $(COSIM)/ew_cal_cosim.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -o $@ $(filter %.sv,$^)

# sweep timings match bench/cal.sp, mismatch.sp, caldip.sp, sag.sp, pacal.sp, offset.sp and mismatch_pa.sp
build/ew_cal_sweep_cal.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=70000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_mismatch.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=130000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_mismatch_pa.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=200000 -Pew_cal_sweep.SWEEP2_START_NS=200000 \
		-Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_offset.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.ZERO_START_NS=122000 -Pew_cal_sweep.ZERO_STOP_NS=182000 \
		-Pew_cal_sweep.UNTRIM_START_NS=184000 -Pew_cal_sweep.UNTRIM_STOP_NS=238000 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_dip.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=110000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_sag.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=580000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_pacal.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP2_START_NS=142000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

# Verilog-A model of the analog part
build/ew_monitor.osdi: model/ew_monitor.va | build
	openvaf $< -o $@

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

sim: deps all
	signoff sim signoff/eupnea.toml monitor --corner tt

test: deps all pytest signoff pending

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; the verdict is the last line of each.
signoff: all deps
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Crossings of the specification's ranges, run outside CI. Each bench runs at every crossing and
# keeps its log, and the target fails when any run misses a row or stops.
CROSSINGS := ss_1v98_0c,ff_1v62_70c,ss_1v62_0c_rlow,ff_1v98_70c_rhigh,sf_1v8_27c,fs_1v8_27c
CROSSING_BENCHES := monitor comparator hold startup bias_loop divider droop

.PHONY: crossings
crossings: all deps
	@mkdir -p build/crossings; status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim bench/crossings.toml $$bench --corner $(CROSSINGS) -j 6 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1 || status=1; \
		cat build/crossings/$$bench.log; \
	done; exit $$status

# Drawn blocks; each script reads its sizes from the block's netlist
.PHONY: layout layout-png
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py spice/%.spice
	$(PYTHON) layout/$*.py $@

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

# Stock OpenROAD flow on the logic; signoff runs the same script as its flow bench
.PHONY: flow
flow:
	flow/run_flow.sh

# Trip drift from 0 to 70 C and comparator noise at tt, run outside CI
.PHONY: tempdrift noise
tempdrift: all
	signoff sim bench/records.toml tempdrift --corner tt --out build/records_tempdrift

noise: all
	signoff sim bench/records.toml polynoise --corner tt --out build/records_polynoise
	signoff sim bench/records.toml noise --corner tt --out build/records_noise

# Records on the model at ss_cold: 1,000 offsets drawn with the spread of the untrimmed input offset
# over the 30 extracted mismatch samples of the CI run of 23c5482 (sd 2.63 mV), and the trip over
# supply fall rates from 0.01 to 1 V/us
.PHONY: model-records
model-records: all deps
	signoff sim signoff/eupnea.toml model --corner ss_cold --out build/records/model_ss_cold
	$(PYTHON) -m eupnea.records build/records/model_ss_cold/spec/model/ss_cold/model_card.spice \
		--offset-sd-mv 2.63 --samples 1000 --jobs 4 --out build/records/model

# Datasheet plots from the run folders of the last signoff run
.PHONY: plots
plots: deps
	$(PYTHON) -m eupnea.plots --spec build/signoff/eupnea/spec --out doc

# Comparator offset at zero correction, at the reset code and after trim over the 30 mismatch samples
# at ss_cold, run outside CI
.PHONY: offset-record
offset-record: all deps
	signoff sim bench/records.toml offset --corner ss_cold --samples 30 -j 4 --out build/records/offset

# Both channels over the 30 mismatch samples at ss_cold, on the whole monitor, run outside CI
.PHONY: pa-mismatch
pa-mismatch: all deps
	signoff sim bench/pa_records.toml mismatch_pa --corner ss_cold --samples 30 -j 8 --out build/records/pa_mismatch

# The sixteen tap ratios of the power-amplifier divider over the 30 mismatch samples at ss_cold, at the
# DC operating point, run outside CI
.PHONY: pa-tap-mismatch
pa-tap-mismatch: all deps
	signoff sim signoff/eupnea.toml divider_pa --corner ss_cold --samples 30 -j 4 --out build/records/pa_tap_mismatch

# Late reference on the mismatch samples at ss_cold, run outside CI
.PHONY: lateref
lateref: deps all
	signoff sim bench/lateref.toml lateref --corner ss_cold -j 4 --out build/lateref

# Ratio spread of the divider alone over the 30 mismatch samples at ss_cold, drawn and schematic,
# run outside CI
.PHONY: divider-mismatch
divider-mismatch: all
	signoff sim signoff/eupnea.toml divider --corner ss_cold --samples 30 --seed 4242 -j 2 --out build/records/divider_extracted
	signoff sim signoff/eupnea.toml divider --corner ss_cold --samples 30 --seed 4242 -j 2 --schematic --out build/records/divider_schematic
