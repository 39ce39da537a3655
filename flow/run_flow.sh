#!/bin/sh
set -u

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: FLOW_HOME must name the OpenROAD flow scripts" >&2
    exit 1
fi

root=$(pwd)
work=build/flow
design=julion_sequencer
export TMPDIR=/tmp
export NUM_CORES=2

fail() {
    echo "run_flow: $1" >&2
    exit 1
}

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. "$@"
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work" || fail "no folder $work"
if ! orfs finish > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi

results=results/sky130hd/$design/base
test -s "$results/6_final.odb" || fail "no $results/6_final.odb"
test -s "$results/6_final.spef" || fail "no $results/6_final.spef"

# STA, ONE CORNER AT A TIME
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libs=$(orfs -s "print-$name" | sed -n "s/^$name: //p")
    test -n "$libs" || fail "no $name in flow/config.mk"
    if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef CORNER_LIBS=$libs \
        JULION_SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit "$root/flow/sta_corner.tcl" > "sta_$corner.log" 2>&1; then
        tail -n 20 "sta_$corner.log" >&2
        fail "STA failed at the $corner corner, see $work/sta_$corner.log"
    fi
done

# FIGURES
python3 "$root/flow/flow_report.py" --slow sta_slow.log --fast sta_fast.log \
    --drc "reports/sky130hd/$design/base/5_route_drc.rpt" \
    --route-log "logs/sky130hd/$design/base/5_2_route.log"
