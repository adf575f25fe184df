#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : resistor segment, MiM tile and DAC driver figures
# ------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cells="res_tap_segment res_sense_segment mim_tile nfet_short pfet_short"
# shellcheck source=benches/lib/common.sh
source "$here/../lib/common.sh"

checks=yes
if [ "${1:-}" = "--no-checks" ]; then
    checks=no
    shift
fi
[ $# -eq 1 ] || fail "usage: bash benches/passives/run.sh [--no-checks] OUTDIR"

need_tools ngspice tclsh signoff
model_library

mkdir -p "$1" || fail "cannot make $1"
out=$(cd "$1" && pwd)
figures=$out/figures.txt
rm -f "$figures"

# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

rm -rf "$out/extracted"
# shellcheck disable=SC2086
(cd "$root" && signoff extract signoff/integrator.toml $cells --to "$out/extracted") \
    >"$out/extract.log" 2>&1 || fail "signoff extract failed (see $out/extract.log)"

for cell in $cells; do
    netlist=$out/extracted/$cell.spice
    [ -s "$netlist" ] || fail "missing netlist $netlist"
    grep -q "^\.subckt $cell " "$netlist" || fail "no subcircuit $cell in $netlist"
    echo ".include \"$netlist\""
done >"$out/cells.spice" || exit 1

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# run_deck DIR DECK: runs one deck and keeps its figure lines
run_deck() {
    local dir=$1 deck=$2
    local log=${deck%.spice}.log
    cp "$here/$deck" "$dir/"
    run_ngspice "$dir" "$deck" "$log"
    sed -n 's/^figure: //p' "$dir/$log" >>"$figures"
}

tclsh "$here/hand.tcl" >"$figures" || fail "hand.tcl failed"
corners=$(tclsh "$here/passives.tcl" corners) || fail "cannot read the corner table"

while read -r corner process res cap decks; do
    dir=$out/$corner
    rm -rf "$dir"
    mkdir -p "$dir"

    # The model paths are resolved here because ngspice does not expand them
    tclsh "$here/header.tcl" "$library" "$process" "$res" "$cap" >"$dir/corner.spice" \
        || fail "no model header for $corner"
    cp "$out/cells.spice" "$dir/"
    printf 'set corner = %s\nset num_threads=1\n' "$corner" >"$dir/.spiceinit"

    for deck in ${decks//,/ }; do
        run_deck "$dir" "$deck.spice"
    done
done <<<"$corners"

# ------------------------------------------------------------------------------
# Figures and checks
# ------------------------------------------------------------------------------

cat "$figures"
if [ $checks = no ]; then
    echo "passives: figures in $figures, not checked"
    exit 0
fi
tclsh "$here/check.tcl" "$figures" | tee "$out/checks.txt"
[ "${PIPESTATUS[0]}" -eq 0 ] || fail "passive checks failed (figures in $figures)"
