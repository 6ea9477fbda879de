#!/usr/bin/env bash
# Draws one cell with Magic into OUT/gds and OUT/mag. The cell counts as
# drawn only when its script has reported it written, after Magic's DRC.
set -euo pipefail

script=$1
out=$2
cell=$(basename "$script" .tcl)
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

mkdir -p "$out/gds" "$out/mag" "$out/log"
log=$out/log/layout_$cell.log
rm -f "$out/gds/$cell.gds"

status=0
GEFACMP_GDS=$out/gds GEFACMP_MAG=$out/mag magic -dnull -noconsole -rcfile "$rc" "$script" \
    > "$log" 2>&1 < /dev/null || status=$?
if [ "$status" -ne 0 ] || ! grep -q "^$cell: written" "$log" || [ ! -s "$out/gds/$cell.gds" ]; then
    echo "layout of $cell failed; see $log" >&2
    grep -E -A20 "DRC errors|DRC count|[Ee]rror|couldn't read" "$log" >&2 || echo "  (the log names no error)" >&2
    exit 1
fi
echo "layout $cell"
