NGSPICE ?= ngspice
VERILATOR ?= verilator

.PHONY: sar test-sar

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
