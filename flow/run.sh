#!/usr/bin/env bash
# Usage: flow/run.sh [OUT], from anywhere; OUT defaults to build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# STOCK FLOW
rm -rf "$out/work"
mkdir -p "$out/work"
export MARXO_ROOT=$root
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/work" NUM_CORES=3 finish \
        > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "flow failed: $out/flow.log"
    exit 1
fi

export MARXO_RESULTS=$out/work/results/ihp-sg13g2/marxo_ctl/base
export MARXO_REPORTS=$out/work/reports/ihp-sg13g2/marxo_ctl/base
export MARXO_LOGS=$out/work/logs/ihp-sg13g2/marxo_ctl/base
export MARXO_SDC=$root/flow/marxo_ctl.sdc

# SIGN-OFF TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) export MARXO_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) export MARXO_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    export MARXO_FIGURE=slack_${corner}_ns
    if ! openroad -exit -no_init "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
        tail -n 20 "$out/sta_$corner.log"
        echo "timing failed at the $corner corner: $out/sta_$corner.log"
        exit 1
    fi
    grep -E "^(setup slack|$MARXO_FIGURE = )" "$out/sta_$corner.log" || { echo "no slack at $corner"; exit 1; }
done

# ROUTING AND ANTENNA CHECKS
if ! openroad -exit -no_init "$root/flow/checks.tcl" > "$out/checks.log" 2>&1; then
    tail -n 20 "$out/checks.log"
    echo "routing checks failed: $out/checks.log"
    exit 1
fi
grep -E "^(routing DRC|violations = )" "$out/checks.log" || { echo "no violation count"; exit 1; }

# GATE-LEVEL TESTBENCH
# The routed netlist with the kit's Verilog cells, at the RTL's count and in the power-up case
if ! SIGNOFF_DIR=$out/gates python3 "$root/tb/logic_bench.py" --netlist "$MARXO_RESULTS/6_final.v" \
        > "$out/gates.log" 2>&1; then
    tail -n 20 "$out/gates.log"
    echo "gate-level testbench failed: $out/gates.log"
    exit 1
fi
grep -E "^netlist_" "$out/gates.log"
if ! grep -qx "netlist_failures = 0" "$out/gates.log" || ! grep -qx "netlist_unknown_outputs = 0" "$out/gates.log"; then
    echo "the routed netlist fails the testbench: $out/gates.log"
    exit 1
fi
