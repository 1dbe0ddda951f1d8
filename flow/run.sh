#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
export PROJECT_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cores=$(nproc)
cores=$(( cores < 2 ? cores : 2 ))

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
orfs=$work/orfs
results=$orfs/results/sky130hd/hipstrobe_logic/base
mkdir -p "$work"

fail() {
    echo "flow: $1 failed, see $2" >&2
    tail -n 20 "$2" >&2
    exit 1
}

# STOCK FLOW
# Synthesis to detailed routing, from scratch every run
rm -rf "$orfs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    NUM_CORES="$cores" route > "$work/flow.log" 2>&1 || fail "the stock flow" "$work/flow.log"
cp "$orfs/logs/sky130hd/hipstrobe_logic/base/5_2_route.log" "$work/route.log"
cp "$orfs/reports/sky130hd/hipstrobe_logic/base/5_route_drc.rpt" "$work/route_drc.rpt"

# REPORTS
# One corner a session, since a session with several corners mixes their clock
# latencies through the clock gates.
report() {
    local step=$1 lib=$2 log=$3
    REPORT_STEP=$step REPORT_LIB=$kit/lib/$lib REPORT_ODB=$results/5_route.odb \
        REPORT_SDC=$root/flow/hipstrobe_logic.sdc \
        REPORT_RCX=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
        REPORT_NETLIST=$work/routed.v REPORT_VCD=${4:-} \
        openroad -exit -no_init "$root/flow/report.tcl" > "$log" 2>&1 || fail "report $step" "$log"
}

report timing sky130_fd_sc_hd__ss_n40C_1v60.lib "$work/timing_slow.log"
report timing sky130_fd_sc_hd__ff_n40C_1v95.lib "$work/timing_fast.log"
report layout sky130_fd_sc_hd__tt_025C_1v80.lib "$work/layout.log"

# ENERGY BENCH
# The kit cells' functional models, with a unit delay in each flop, simulate no
# glitches, so glitch power is left out of the energy.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/energy_bench" \
    "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" \
    "$work/routed.v" "$root/flow/energy_bench.v" > "$work/energy_bench.log" 2>&1 \
    || fail "compiling the energy bench" "$work/energy_bench.log"
for run in hit idle; do
    plusargs=(+vcd="$work/$run.vcd")
    [[ $run == hit ]] && plusargs+=(+hit)
    vvp -n "$work/energy_bench" "${plusargs[@]}" > "$work/bench_$run.log" 2>&1 \
        || fail "the energy bench's $run run" "$work/bench_$run.log"
    report power sky130_fd_sc_hd__tt_025C_1v80.lib "$work/power_$run.log" "$work/$run.vcd"
done

# FIGURES
python3 "$root/flow/figures.py" "$work"
