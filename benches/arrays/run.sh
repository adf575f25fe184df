#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : extracted resistor and cap1 arrays at tt
# ------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cells="res_dac res_sense mim_cap1"
# shellcheck source=benches/lib/common.sh
source "$here/../lib/common.sh"

[ $# -eq 1 ] || fail "usage: bash benches/arrays/run.sh OUTDIR"
need_tools ngspice tclsh signoff
model_library

mkdir -p "$1" || fail "cannot make $1"
out=$(cd "$1" && pwd)
figures=$out/figures.txt
rm -rf "$out/extracted" "$figures"

# extracted netlists, as the sign-off simulates them, and their kit devices
# shellcheck disable=SC2086
(cd "$root" && signoff extract signoff/integrator.toml $cells --to "$out/extracted") \
    >"$out/extract.log" 2>&1 || fail "signoff extract failed (see $out/extract.log)"
for cell in $cells; do
    netlist=$out/extracted/$cell.spice
    tclsh "$here/netlist.tcl" "$netlist" "$cell" >>"$figures" || fail "cannot count the devices of $netlist"
    echo ".include \"$netlist\""
done >"$out/cells.spice" || exit 1

# The model paths are resolved here because ngspice does not expand them
tclsh "$root/benches/passives/header.tcl" "$library" tt nom nom >"$out/corner.spice" \
    || fail "no model header for tt"
cp "$here/arrays.spice" "$out/"
run_ngspice "$out" arrays.spice arrays.log
grep -E '^[a-z0-9_]+ = ' "$out/arrays.log" >>"$figures"
cat "$figures"
tclsh "$here/check.tcl" "$figures"
