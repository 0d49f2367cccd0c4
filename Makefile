# Eupnea-Watch build and checks

IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := signoff/eupnea.toml
RTL := rtl/ew_cal.sv
COSIM := bench/cosim

IMAGES := build/ew_cal_cosim.vvp build/ew_cal_sweep_cal.vvp build/ew_cal_sweep_mismatch.vvp \
	build/ew_cal_sweep_dip.vvp build/ew_cal_sweep_sag.vvp

.PHONY: all deps sim test pytest signoff pending clean

# Python packages that the measurements and their tests import
PACKAGES := "pytest>=7" "numpy>=1.24"

all: $(IMAGES)

build:
	mkdir -p build

build/ew_cal_cosim.vvp: $(RTL) $(COSIM)/ew_cal_cosim.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -o $@ $(filter %.sv,$^)

# sweep timings match bench/cal.sp, mismatch.sp, caldip.sp and sag.sp
build/ew_cal_sweep_cal.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=70000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_mismatch.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.ZERO_START_NS=190000 -Pew_cal_sweep.ZERO_STOP_NS=255000 \
		-Pew_cal_sweep.UNTRIM_START_NS=262000 -Pew_cal_sweep.UNTRIM_STOP_NS=327000 \
		-Pew_cal_sweep.SWEEP_START_NS=337000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_dip.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=110000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

build/ew_cal_sweep_sag.vvp: $(RTL) $(COSIM)/ew_cal_sweep.sv Makefile | build
	$(IVERILOG) -g2012 -Wall -Pew_cal_sweep.SWEEP_START_NS=580000 -Pew_cal_sweep.STEP_CYCLES=4 -o $@ $(filter %.sv,$^)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

sim: all deps
	signoff sim signoff/eupnea.toml monitor --corner tt

test: all deps pytest signoff pending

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
