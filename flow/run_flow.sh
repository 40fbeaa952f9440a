#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/pienar_sar/base
logs=$work/logs/ihp-sg13g2/pienar_sar/base

# Yosys's abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp

# ORFS
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "ORFS failed, see $work/flow.log" >&2
    exit 1
fi
echo "ORFS wall time: $(( $(date +%s) - start )) s" >&2

# ROUTED TIMING, CHECKS AND POWER
# One session for each corner, with only that corner's Liberty loaded.
figures=$work/figures.txt
: > "$figures"
declare -A liberty=([slow]=slow_1p08V_125C [fast]=fast_1p32V_m40C [typ]=typ_1p20V_25C)
for corner in slow fast typ; do
    if ! CORNER=$corner RESULTS="$results" SDC="$root/flow/pienar_sar.sdc" FIGURES="$figures" \
            LIBERTY="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_${liberty[$corner]}.lib" \
            openroad -exit -no_init -threads 2 flow/report.tcl > "$work/report_$corner.log" 2>&1; then
        tail -n 20 "$work/report_$corner.log" >&2
        echo "timing session at $corner failed, see $work/report_$corner.log" >&2
        exit 1
    fi
done

# The detailed router's own count, after its last iteration
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\),*$/\1/p' "$logs/5_2_route.json")
echo "drc $drc" >> "$figures"

value() {
    local number
    number=$(awk -v key="$1" '$1 == key { print $2 }' "$figures")
    if ! [[ $number =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "no figure for $1 (read '$number')" >&2
        exit 1
    fi
    echo "$number"
}

# FIGURES
# violations counts the detailed router's DRC errors, check_antennas' net
# violations, and max slew, capacitance and fanout violations at slow and fast.
slack_slow=$(value slack_slow)
slack_fast=$(value slack_fast)
drc=$(value drc)
antennas=$(value antennas)
electrical_slow=$(value electrical_slow)
electrical_fast=$(value electrical_fast)
violations=$(( drc + antennas + electrical_slow + electrical_fast ))
area=$(value area_um2)
power=$(value power_nw)
power_search=$(value power_search_nw)
leakage=$(value leakage_nw)

echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "violations = $violations"
echo "area_um2 = $area"
echo "power_nw = $power"
echo "power_search_nw = $power_search"
echo "leakage_nw = $leakage"
echo "flow wall time: $(( $(date +%s) - start )) s" >&2
