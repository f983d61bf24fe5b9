#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_reset.sh  Sequencer reset test in Icarus, and a Yosys read
# ------------------------------------------------------------------------------
# Usage: scripts/logic_reset.sh [RUN_FOLDER]      (default build/logic_reset)
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

run=${1:-build/logic_reset}
mkdir -p "$run" || exit 1
run=$(cd "$run" && pwd)
rtl="rtl/redac_seq.sv rtl/redac_word.sv"

fail() {
  echo "logic_reset: $*" >&2
  exit 1
}

for tool in iverilog vvp yosys; do
  command -v $tool > /dev/null || fail "$tool is not on the path"
done

# ---- Yosys ---------------------------------------------------------------------
yosys -q -l "$run/yosys.log" \
  -p "read_slang $rtl --top redac_seq; hierarchy -check; proc; stat" > /dev/null 2>&1 \
  || { tail -20 "$run/yosys.log" >&2; fail "Yosys failed to read the sequencer"; }

# ---- Icarus --------------------------------------------------------------------
iverilog -g2012 -o "$run/reset_tb.vvp" tests/logic/reset_tb.sv $rtl > "$run/iverilog.log" 2>&1 \
  || { cat "$run/iverilog.log" >&2; fail "Icarus failed to compile the reset test"; }

vvp -n "$run/reset_tb.vvp" > "$run/reset_tb.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -20 "$run/reset_tb.log" >&2
  fail "the reset test ended with exit $status"
fi

count=$(grep -E '^unknown_outputs = [0-9]+$' "$run/reset_tb.log")
[ "$(printf '%s\n' "$count" | grep -c .)" = 1 ] || fail "no single unknown_outputs line in $run/reset_tb.log"
echo "$count"
