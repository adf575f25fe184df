#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rings.sh : guard-ring and deep n-well rule on tilers and blocks
# ------------------------------------------------------------------------------
# usage: checks/rings.sh [--dir LAYOUT_DIR] [--gds GDS_DIR] [--netlist FILE] CELL ...
# Each cell's .mag and netlist are read from LAYOUT_DIR (build/tilers), or the
# netlist from FILE for every cell given; Magic writes the GDS into GDS_DIR
# (build/gds) and checks/rings.lydrc judges it.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
layouts=$root/build/tilers
gds_dir=$root/build/gds
netlist_file=""
while [ $# -gt 0 ]; do
    case $1 in
        --dir) layouts=${2:-}; shift 2 ;;
        --gds) gds_dir=${2:-}; shift 2 ;;
        --netlist) netlist_file=${2:-}; shift 2 ;;
        *) break ;;
    esac
done
[ $# -gt 0 ] || { echo "usage: checks/rings.sh [--dir LAYOUT_DIR] [--gds GDS_DIR] [--netlist FILE] CELL ..." >&2; exit 2; }
for tool in magic klayout; do
    command -v "$tool" >/dev/null || { echo "FAIL rings: $tool not found" >&2; exit 1; }
done
mkdir -p "$gds_dir" || exit 1

failed=0
for cell in "$@"; do
    mag=$layouts/$cell.mag
    netlist=${netlist_file:-$layouts/$cell.spice}
    gds=$gds_dir/$cell.gds
    rm -f "$gds"
    if [ ! -f "$mag" ]; then
        echo "FAIL rings: no layout $mag"
        failed=1
        continue
    fi

    # GDS as Magic writes it, subcells found on the search path
    CELL=$cell CELL_PATH="$layouts:$root/build/leaves:$root/build/tilers" OUT=$gds \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$root/checks/lib/write_gds.tcl" </dev/null >"$gds_dir/$cell.gds.out" 2>&1
    if [ ! -s "$gds" ]; then
        echo "FAIL rings: Magic wrote no GDS for $cell (see $gds_dir/$cell.gds.out)"
        failed=1
        continue
    fi
    klayout -b -r "$root/checks/rings.lydrc" -rd gds="$gds" -rd netlist="$netlist" -rd cell="$cell" \
        || failed=1
done
exit $failed
