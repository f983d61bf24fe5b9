#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_bench.sh  Sequencer bench on the model, build and run
# ------------------------------------------------------------------------------
# Usage: scripts/logic_bench.sh [RUN_DIR]    (default build/logic_bench)
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

run_dir=${1:-build/logic_bench}
mkdir -p "$run_dir" || exit 1
run_dir=$(cd "$run_dir" && pwd)

sources=(tests/logic/seq_bench.sv model/redac_model.sv rtl/redac_seq.sv rtl/redac_word.sv)
parameters=model/nominal.params
for file in "${sources[@]}" "$parameters"; do
    if [ ! -f "$file" ]; then
        echo "logic_bench: $file is missing"
        exit 1
    fi
done

# ---- Build --------------------------------------------------------------------
rm -rf "$run_dir/obj"
start=$(date +%s)
if ! verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module seq_bench \
        --Mdir "$run_dir/obj" -o seq_bench "${sources[@]}" > "$run_dir/build.log" 2>&1; then
    tail -20 "$run_dir/build.log"
    echo "logic_bench: the build failed, see $run_dir/build.log"
    exit 1
fi
echo "logic_bench: built in $(( $(date +%s) - start )) s"

# ---- Run ----------------------------------------------------------------------
# The model reports DRVH and DRVL together with $error; the bench counts the
# overlap itself, so the run must go on past it.
start=$(date +%s)
"$run_dir/obj/seq_bench" +model_params="$parameters" +verilator+error+limit+1000000 \
    > "$run_dir/run.log" 2>&1
status=$?
echo "logic_bench: ran in $(( $(date +%s) - start )) s"

grep -E '^(FAIL|repeated:|check evaluations:)' "$run_dir/run.log"
if [ "$status" -ne 0 ]; then
    tail -5 "$run_dir/run.log"
    echo "logic_bench: the bench stopped with status $status, see $run_dir/run.log"
    exit 1
fi
lines=$(grep -cE '^failures = [0-9]+$' "$run_dir/run.log")
if [ "$lines" -ne 1 ]; then
    echo "logic_bench: the bench printed $lines failures lines, see $run_dir/run.log"
    exit 1
fi
grep -E '^failures = [0-9]+$' "$run_dir/run.log"
