#!/usr/bin/env bash
# Build one cell with Magic
# usage: build_cell.sh CELL DRAWING.tcl OUT.gds LOG
set -euo pipefail
cell=$1 drawing=$(realpath -m "$2") gds=$(realpath -m "$3") log=$(realpath -m "$4")
here=$(dirname "$(realpath "$0")")
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=${PDK:-sky130A}
rc="$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc"

# run in the folder of the log, where Magic leaves its .mag
rm -f "$gds" "$(dirname "$log")/$cell.mag"
status=0
(cd "$(dirname "$log")" && CELL=$cell CELL_TCL=$drawing GDS_OUT=$gds \
    magic -dnull -noconsole -rcfile "$rc" "$here/write_gds.tcl") > "$log" 2>&1 || status=$?

# refuse a drawing command that Magic rejected, because Magic goes on after it
if grep -n -E '^(Unrecognized|Usage:|Error|Bad |Unknown)|must be present|not found' "$log"; then
    echo "build_cell: Magic rejected a command of $drawing; no GDS is kept"
    rm -f "$gds"
    exit 1
fi
if [ "$status" -ne 0 ] || [ ! -s "$gds" ]; then
    tail -5 "$log"
    echo "build_cell: $cell was not built (Magic exit $status)"
    rm -f "$gds"
    exit 1
fi
echo "build_cell: wrote $gds"
