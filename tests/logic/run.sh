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

iverilog -g2012 -o "$build/reset.vvp" rtl/pzcal.sv tests/logic/pzcal_reset_tb.sv || exit 1
vvp -n "$build/reset.vvp" || status=1

iverilog -g2012 -o "$build/sequence.vvp" rtl/pzcal.sv tests/logic/pzcal_tb.sv || exit 1
vvp -n "$build/sequence.vvp" || status=1

exit $status
