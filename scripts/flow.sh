#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Usage: scripts/flow.sh [RUN_FOLDER]      (default build/flow)
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

run=${1:-build/flow}
mkdir -p "$run" || exit 1
run=$(cd "$run" && pwd)
work=$run/orfs
log=$run/flow.log

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ---- Tools and kit -------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for lib in ss_100C_1v60 ff_n40C_1v95; do
  [ -f "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$lib.lib" ] \
    || fail "no Liberty file for $lib under $PDK_ROOT"
done
for tool in make yosys openroad python3; do
  command -v $tool > /dev/null || fail "$tool is not on the path"
done

# ---- Flow ----------------------------------------------------------------------
# Every run starts from synthesis in an empty work folder.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=8 \
  > "$log" 2>&1
status=$?
echo "flow: make ended with exit $status after $(( $(date +%s) - start )) s, log $log"
if [ $status -ne 0 ]; then
  tail -30 "$log"
  fail "the flow failed"
fi

logs=$work/logs/sky130hd/redac_seq/base
reports=$work/reports/sky130hd/redac_seq/base

# ---- Figures -------------------------------------------------------------------
metric() {
  python3 - "$1" "$2" <<'END'
import json, sys
path, key = sys.argv[1], sys.argv[2]
try:
    value = json.load(open(path))[key]
except (OSError, ValueError, KeyError) as error:
    sys.exit(f"flow: {key} not in {path} ({error})")
if isinstance(value, bool) or not isinstance(value, (int, float)):
    sys.exit(f"flow: {key} in {path} is not a number")
print(value)
END
}

figure() {
  local value
  value=$(awk -v key="$1" '$1 == key && NF == 2 { print $2 }' "$reports/6_figures.rpt" 2>/dev/null)
  [ "$(printf '%s\n' "$value" | grep -cE '^-?[0-9]+(\.[0-9]+)?$')" = 1 ] \
    || { echo "flow: no single $1 in $reports/6_figures.rpt" >&2; return 1; }
  echo "$value"
}

drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || exit 1
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || exit 1
unrouted=$(figure unrouted_nets) || exit 1
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws) || exit 1
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws) || exit 1
setup_slow=$(figure setup_slack_slow_ns) || exit 1
setup_fast=$(figure setup_slack_fast_ns) || exit 1
hold_slow=$(figure hold_slack_slow_ns) || exit 1
hold_fast=$(figure hold_slack_fast_ns) || exit 1

# The flow's worst slacks must be the least of the corners'
python3 - "$setup" "$setup_slow" "$setup_fast" "$hold" "$hold_slow" "$hold_fast" <<'END' || exit 1
import sys
setup, setup_slow, setup_fast, hold, hold_slow, hold_fast = map(float, sys.argv[1:])
if abs(setup - min(setup_slow, setup_fast)) > 0.001 or abs(hold - min(hold_slow, hold_fast)) > 0.001:
    sys.exit("flow: the flow's worst slacks differ from the corners' in 6_figures.rpt")
END

echo "route_drc_errors = $drc"
echo "antenna_violating_nets = $antenna"
echo "unrouted_nets = $unrouted"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "violations = $(( drc + antenna + unrouted ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
