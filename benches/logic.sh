#!/bin/sh
# Controller testbench around the model, and the reset test, in Icarus

set -u

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d) || exit 1
fi

run() {
    name=$1
    shift
    if ! iverilog -g2012 -o "$work/$name.vvp" rtl/tomtrip_cal.sv "$@" >"$work/$name.compile.log" 2>&1; then
        echo "$name: compile failed" >&2
        cat "$work/$name.compile.log" >&2
        exit 1
    fi
    if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
        echo "$name: simulation failed" >&2
        cat "$work/$name.log" >&2
        exit 1
    fi
}

# Report one figure line, or fail when it is missing
figure() {
    line=$(grep -E "^$1 = [0-9]+\$" "$work/$2.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "$2: no $1 line" >&2
        cat "$work/$2.log" >&2
        exit 1
    fi
    echo "$line"
}

run tomtrip_cal_tb model/tomtrip_model.sv tests/logic/tomtrip_cal_tb.sv
run tomtrip_cal_reset_tb tests/logic/tomtrip_cal_reset_tb.sv

figure failures tomtrip_cal_tb
figure unknown_outputs tomtrip_cal_reset_tb
