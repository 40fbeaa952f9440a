.DEFAULT_GOAL := all

NGSPICE ?= ngspice
VERILATOR ?= verilator

.PHONY: sar test-sar model

# SAR THROUGH D_COSIM
# vlnggen names its output after the first source ending in .v, so the wrapper is
# linked in under that name. Verilator reads it as SystemVerilog all the same.
SAR_BUILD := build/sar
SAR_RTL := rtl/pienar_sar.sv rtl/pienar_sar_cosim.sv

sar: $(SAR_BUILD)/pienar_sar_cosim.so

$(SAR_BUILD)/pienar_sar_cosim.so: $(SAR_RTL)
	mkdir -p $(SAR_BUILD)
	rm -f $@
	ln -sf ../../rtl/pienar_sar_cosim.sv $(SAR_BUILD)/pienar_sar_cosim.v
	cd $(SAR_BUILD) && $(NGSPICE) vlnggen -- --x-initial-edge --top-module pienar_sar_cosim \
		pienar_sar_cosim.v ../../rtl/pienar_sar.sv
	test -f $@

# SAR TESTBENCH
SAR_TEST_BUILD := build/sar/test

test-sar: $(SAR_RTL) tests/sar/pienar_sar_tb.sv
	$(VERILATOR) --lint-only -Wall --top-module pienar_sar_cosim $(SAR_RTL)
	mkdir -p $(SAR_TEST_BUILD)
	$(VERILATOR) --binary --timing --no-sched-zero-delay --x-initial-edge --top-module pienar_sar_tb \
		--Mdir $(SAR_TEST_BUILD) -o pienar_sar_tb tests/sar/pienar_sar_tb.sv $(SAR_RTL)
	$(SAR_TEST_BUILD)/pienar_sar_tb

# SAR THROUGH ORFS
.PHONY: flow

flow:
	bash flow/run_flow.sh

# SAR AROUND THE MODEL
# Verilator bench and Icarus reset test, also run by signoff as the logic bench
.PHONY: test-logic

test-logic:
	bash tests/logic/run.sh

# MODEL
# The model's own top, one calibration and the held code across the box
MODEL_BUILD := build/model
MODEL_SOURCES := rtl/pienar_sar.sv model/pienar_model.sv model/pienar_model_run.sv

model: $(MODEL_BUILD)/pienar_model_run

$(MODEL_BUILD)/pienar_model_run: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	rm -f $@
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wno-ZERODLY --top-module pienar_model_run \
		--Mdir $(MODEL_BUILD)/obj -o ../pienar_model_run $(MODEL_SOURCES)
	test -x $@

# MODEL RECORDS OUTSIDE CI
# Each runs the model bench at the three corners first and takes the fitted
# parameters from that run's folders.
.PHONY: model-fit model-box model-1000
MODEL_RUN := build/sweeps/model

model-fit: sar model layout
	signoff sim signoff/pienar.toml model --corner typ,slow,fast --samples 0 -j 2 --out $(MODEL_RUN)

model-box: model-fit
	python3 bench/model_sweeps.py box $(MODEL_RUN) --out build/sweeps > build/sweeps/model_box.txt; \
		status=$$?; cat build/sweeps/model_box.txt; exit $$status

model-1000: model-fit
	python3 bench/model_sweeps.py draws $(MODEL_RUN) --count 1000 --seed 1 --out build/sweeps \
		> build/sweeps/model_1000.txt; status=$$?; cat build/sweeps/model_1000.txt; \
		python3 bench/plot_model.py doc/model_1000.png build/sweeps/model_1000_typ.csv \
		build/sweeps/model_1000_slow.csv build/sweeps/model_1000_fast.csv; exit $$status

# PROJECT TARGETS
.PHONY: all test test-own signoff pending calib

all: sar model

test: test-own signoff pending

test-own: sar model test-sar test-logic rules
	python3 -m unittest discover -s tests -p 'test_*.py'
	mkdir -p build
	sed -n '/ARRAY BEGIN/,/ARRAY END/p' spice/pienar_isrc.spice | sed '1d;$$d' > build/mirror_array.committed.spice
	python3 spice/mirror_array.py | cmp - build/mirror_array.committed.spice

# Every configuration in signoff/ is run whole; the pending list follows.
# Four runs at once: with eight, each ngspice run took about 15% more CPU on
# an 8-core machine, and CI is budgeted in CPU time.
SIGNOFF_JOBS := 4

signoff: sar model layout
	@start=$$(date +%s); status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "SIGNOFF PENDING LIST (signoff/pending)"
	@cat signoff/pending

# DATASHEET CURVES
# From the core benches and the typical calibration of the last make signoff
.PHONY: plots
SPEC_RUN := build/signoff/pienar/spec

# Both plot targets install matplotlib the way .ci/run does when it is missing.
MATPLOTLIB = python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib; \
	python3 -c 'import matplotlib' 2>/dev/null || { echo "$@: matplotlib does not import and pip could not install it" >&2; exit 1; }

plots:
	@$(MATPLOTLIB)
	python3 bench/plot_curves.py --spec $(SPEC_RUN) --out doc
	python3 bench/plot_calib.py $(SPEC_RUN)/calib/typ_ramp_10u/calib_code.txt doc/calib_typ.png

# WHOLE MACRO AT TYPICAL
# The plot stays in build/, so that only `make plots` renews doc/. temp=27 is
# the typical corner's own, so function_typ and cal_error share one run.
CALIB_RUN := build/calib

calib: sar layout
	@$(MATPLOTLIB)
	signoff sim signoff/pienar.toml calib --corner typ --at ramp=10u --at temp=27 --out $(CALIB_RUN)
	python3 bench/plot_calib.py $(CALIB_RUN)/spec/calib/typ_ramp_10u_temp_27.0/calib_code.txt $(CALIB_RUN)/calib_typ.png

# DRAWN CORE
.PHONY: layout rules plot-core

# LU.b and wide-metal spacing, the project's own measure of two kit rules
rules: layout
	python3 layout/check_rules.py build/layout/pienar_core.gds --cell pienar_core


layout: build/layout/pienar_core.gds

plot-core: layout
	python3 layout/plot_core.py build/layout/pienar_core.gds doc/pienar_core.png

build/layout/pienar_core.gds: layout/pienar_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/pienar_core.tcl > magic.log 2>&1
	test -s $@

# SWEEPS OUTSIDE CI
.PHONY: mismatch-breakdown trim-300 crossings

# mm_ok=0 on every device outside one group, 30 slow samples a group
mismatch-breakdown:
	python3 bench/breakdown.py

# The trim bench's own deck, which stops at code 16 in a sample
trim-300: layout
	signoff sim bench/untrimmed_300.toml untrimmed --corner slow -j 2 --out build/sweeps/trim_300

CROSSINGS := ss_cold_high,ff_hot_low,ss_mim_bcs,ff_mim_wcs

crossings: sar layout
	signoff sim bench/crossings.toml trim drift calfe loop --corner $(CROSSINGS) \
		--samples 0 -j 2 --out build/sweeps/crossings
	signoff sim bench/crossings.toml startup --corner $(CROSSINGS) \
		--samples 0 --at ramp=10u -j 2 --out build/sweeps/crossings_startup
