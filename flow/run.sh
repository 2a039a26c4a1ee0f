#!/bin/sh
# pzcal through the stock OpenROAD flow, run from the project root.
set -u

if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
    echo "flow: FLOW_HOME must point at the stock flow with the ihp-sg13g2 platform" >&2
    exit 1
fi

PZCAL_ROOT=$(pwd)
export PZCAL_ROOT
work=$PZCAL_ROOT/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PZCAL_ROOT/flow/config.mk" WORK_HOME="$work" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# Slack at each corner, one corner a session
status=0
results=$work/results/ihp-sg13g2/pzcal/base
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
    name=${corner%%:*}
    RESULTS=$results CORNER_LIB=$platform/lib/${corner#*:}.lib \
        openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$name.log" 2>&1
    setup=$(awk '/^worst slack max/ {print $4}' "$work/slack_$name.log")
    hold=$(awk '/^worst slack min/ {print $4}' "$work/slack_$name.log")
    if [ -z "$setup" ] || [ -z "$hold" ]; then
        echo "flow: could not read the $name slack from build/flow/slack_$name.log" >&2
        status=1
    else
        echo "setup_slack_${name}_ns = $setup"
        echo "hold_slack_${name}_ns = $hold"
    fi
done

# Routing violations
route_json=$work/logs/ihp-sg13g2/pzcal/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$route_json" 2>/dev/null)
if [ -z "$violations" ]; then
    echo "flow: could not read the routing violations from $route_json" >&2
    status=1
else
    echo "route_violations = $violations"
fi

echo "flow: finished in $(( $(date +%s) - start )) s"
exit $status
