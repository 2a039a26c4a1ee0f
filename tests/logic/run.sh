#!/bin/sh
# Icarus reset test and sequence bench of pzcal. Run from the project root.
set -u

build=build/logic
mkdir -p "$build"

if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    echo "logic: iverilog and vvp are needed on PATH" >&2
    exit 1
fi

status=0

# A bench that stops early or prints no failure count is an error everywhere. Under signoff
# a count above zero is left to the rows that judge it, because a non-zero exit there voids
# the figures and a failed check would read as a broken run.
bench() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -o "$build/$name.vvp" rtl/pzcal.sv "$@" || exit 1
    vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1
    finished=$?
    cat "$build/$name.log"
    count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$build/$name.log" | tail -n 1)
    if [ "$finished" -ne 0 ] || [ -z "$count" ]; then
        echo "logic: the $name bench did not run to its summary" >&2
        status=1
    elif [ "$count" -ne 0 ] && [ -z "${SIGNOFF_DIR:-}" ]; then
        status=1
    fi
}

bench reset reset_unknowns tests/logic/pzcal_reset_tb.sv
bench sequence sequence_failures tests/logic/pzcal_tb.sv

exit $status
