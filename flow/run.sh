#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow="make --file=$FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"
results=$work/results/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base

fail() { echo "trim_flow: $*" >&2; exit 1; }
figure() { grep -h "^$1 = " "$2" | tail -n 1 | awk '$3 ~ /^-?[0-9]+(\.[0-9]+)?$/ {print $3}' || true; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"
$flow finish > flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the flow failed (build/flow/flow.log)"; }
for f in 6_final.odb 6_final.spef; do [ -s "$results/$f" ] || fail "no $f"; done

# ---- TIMING ----
setup=() hold=()
for corner in slow fast; do
    lib=$($flow -s print-${corner^^}_LIB_FILES | sed -n 's/^[A-Z_]*: //p')
    [ -f "$lib" ] || fail "no Liberty for the $corner corner"
    TRIM_LIB=$lib TRIM_ODB=$results/6_final.odb TRIM_SPEF=$results/6_final.spef TRIM_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || { tail -n 20 "sta_$corner.log" >&2; fail "timing at the $corner corner failed (build/flow/sta_$corner.log)"; }
    s=$(figure setup_slack_ns "sta_$corner.log"); h=$(figure hold_slack_ns "sta_$corner.log")
    [ -n "$s" ] && [ -n "$h" ] || fail "no slack parsed at the $corner corner"
    setup+=("$s"); hold+=("$h")
done

# ---- ROUTE ----
unrouted=$(figure unrouted_nets sta_slow.log)
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[ -n "$unrouted" ] && [ -n "$drc" ] || fail "no route figures parsed"

echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"
echo "route_violations = $((drc + unrouted))"
