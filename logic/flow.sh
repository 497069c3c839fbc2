#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
logic=$root/logic
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
run=${SIGNOFF_DIR:-$root/build/logic_flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work" "$run/timing"
mkdir -p "$work" "$run/timing"

orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$logic/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@")
}

# flow to the routed layout
start=$SECONDS
if ! orfs finish > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "logic_flow: the flow failed, log in $run/flow.log" >&2
    exit 1
fi
echo "tm_decode: flow took $((SECONDS - start)) s"

results=$work/results/ihp-sg13g2/tm_decode/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
    if [[ ! -s $results/$file ]]; then
        echo "logic_flow: the flow left no $results/$file" >&2
        exit 1
    fi
done
export FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef TIMING_SDC=$logic/tm_decode.sdc

# each corner alone, with the flow's own Liberty for it
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    if [[ -z $libs ]]; then
        echo "logic_flow: the flow gives no $variable" >&2
        exit 1
    fi
    CORNER_NAME=$corner CORNER_LIBS=$libs TIMING_REPORT=$run/timing/$corner.rpt \
        openroad -no_init -exit -threads 1 "$logic/timing.tcl" > "$run/timing/$corner.log" 2>&1 || {
        tail -n 20 "$run/timing/$corner.log" >&2
        echo "logic_flow: timing at $corner failed" >&2
        exit 1
    }
done

# layout figures and antennas
LAYOUT_REPORT=$run/timing/layout.rpt ANTENNA_REPORT=$run/timing/antenna.rpt \
    openroad -no_init -exit -threads 1 "$logic/layout.tcl" > "$run/timing/layout.log" 2>&1 || {
    tail -n 20 "$run/timing/layout.log" >&2
    echo "logic_flow: the layout check failed" >&2
    exit 1
}

python3 "$logic/read_reports.py" "$run"
