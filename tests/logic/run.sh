#!/bin/bash
set -euo pipefail

# Every run builds afresh, so a copied tree never links objects of another.
cd "$(dirname "$0")/../.."
build=build/logic_bench
rm -rf "$build"
mkdir -p "$build"

# SAR BENCH
verilator --binary --timing --x-initial-edge --timescale 1ns/1ps --build-jobs 2 -Itests/logic \
	--top-module pienar_logic_tb --Mdir "$build/bench" -o pienar_logic_tb \
	model/pienar_model.sv rtl/pienar_sar.sv rtl/pienar_sar_cosim.sv \
	tests/logic/pienar_logic_tb.sv > "$build/verilator.log" 2>&1 \
	|| { cat "$build/verilator.log"; exit 1; }
"$build/bench/pienar_logic_tb" > "$build/bench.log" 2>&1 || { cat "$build/bench.log"; exit 1; }
grep '^FAIL' "$build/bench.log" || true

# A run that ends without its figures has not finished.
tail -n 2 "$build/bench.log" | grep -q '^failures = [0-9]*$' || { cat "$build/bench.log"; exit 1; }
tail -n 1 "$build/bench.log" | grep -q '^cases = [0-9]*$' || { cat "$build/bench.log"; exit 1; }

# RESET TEST
iverilog -g2012 -I tests/logic -o "$build/reset.vvp" -s pienar_reset_tb \
	model/pienar_model.sv rtl/pienar_sar.sv tests/logic/pienar_reset_tb.sv
vvp -n "$build/reset.vvp" > "$build/reset.log" 2>&1 || { cat "$build/reset.log"; exit 1; }
grep -q '^reset_unknowns = [0-9]*$' "$build/reset.log" || { cat "$build/reset.log"; exit 1; }

tail -n 3 "$build/bench.log"
grep -v '^reset_unknowns' "$build/reset.log" || true
grep '^reset_unknowns' "$build/reset.log"
