#!/bin/sh
set -u

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$out" || exit 1
sources="rtl/julion_sequencer.sv model/julion_fe_model.sv"
status=0

# Compile and run one testbench, show its log without figure lines, and keep
# its one figure line once the end marker is there.
run_bench() {
    name=$1
    top=$2
    marker=$3
    figure=$4

    if ! iverilog -g2012 -o "$out/$name.vvp" -s "$top" $sources "benches/sequencer/$name.sv" \
            >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "$name: compile failed" >&2
        return 1
    fi

    vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1
    code=$?
    grep -Ev '^[A-Za-z_][A-Za-z0-9_]* = ' "$out/$name.log"
    if [ $code -ne 0 ]; then
        echo "$name: vvp exited with $code" >&2
        return 1
    fi
    if ! grep -qx "$marker" "$out/$name.log"; then
        echo "$name: no end marker, the run did not finish" >&2
        return 1
    fi
    lines=$(grep -Ec "^$figure = [0-9]+\$" "$out/$name.log")
    if [ "$lines" -ne 1 ] || [ "$(grep -c "^$figure = " "$out/$name.log")" -ne 1 ]; then
        echo "$name: expected one '$figure = N' line, found $lines" >&2
        return 1
    fi
    grep -E "^$figure = [0-9]+\$" "$out/$name.log" >>"$out/figures.txt"
}

: >"$out/figures.txt"
run_bench julion_sequencer_tb julion_sequencer_tb "sequencer bench complete" failures || status=1
run_bench reset_tb reset_tb "reset test complete" unknown_outputs || status=1

# FIGURES
if [ $status -eq 0 ]; then
    cat "$out/figures.txt"
fi
exit $status
