#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build.sh  Magic layout of one cell to GDS and PNG
# ------------------------------------------------------------------------------
# Usage: layout/build.sh CELL   (from the project root)
set -euo pipefail
cd "$(dirname "$0")/.."

cell=${1:?usage: layout/build.sh CELL}
script=layout/$cell.tcl
work=build/layout/$cell.work
gds=build/layout/$cell.gds
png=build/layout/$cell.png
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc

[[ -f $script ]] || { echo "layout/build.sh: $script does not exist" >&2; exit 1; }
rm -rf "$work" "$gds" "$png"
mkdir -p "$work"

# ---- Magic --------------------------------------------------------------------
# A Tcl error in the script exits 1 at once, before anything is written.
cat > "$work/run.tcl" <<EOF
if {[catch {source ../../../$script} message]} {
    puts stderr "layout error: \$message"
    exit 1
}
gds write ../$cell.gds
exit 0
EOF
if ! (cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" run.tcl < /dev/null > magic.log 2>&1); then
    tail -20 "$work/magic.log" >&2
    echo "layout/build.sh: Magic failed on $script" >&2
    exit 1
fi

# Magic reports a wrong layer or argument and carries on, so its log is read too
if grep -E -i 'error|unrecognized|unknown|invalid|not a valid|couldn.t|cannot|no such|bad ' "$work/magic.log" >&2; then
    echo "layout/build.sh: Magic reported errors on $script (see $work/magic.log)" >&2
    rm -f "$gds"
    exit 1
fi
[[ -s $gds ]] || { echo "layout/build.sh: Magic wrote no $gds" >&2; exit 1; }

# ---- Picture ------------------------------------------------------------------
python3 scripts/layout_png.py "$gds" "$png" "$cell"
echo "layout/build.sh: wrote $gds and $png"
