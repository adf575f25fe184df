#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : feedforward current sweep and quarter-W input pairs at tt
# ------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
config=signoff/integrator.toml
# shellcheck source=benches/lib/common.sh
source "$here/../lib/common.sh"

[ $# -eq 1 ] || fail "usage: bash benches/ota_sweep/run.sh OUTDIR"
need_tools signoff tclsh awk ngspice
netlist=$root/build/blocks/ota.spice
[ -s "$netlist" ] || fail "no OTA schematic $netlist (make blocks)"
mkdir -p "$1" || fail "cannot make $1"
out=$(cd "$1" && pwd)

# sim BENCH NETLIST LOG: one bench at tt on a schematic copy. signoff sim
# exits non-zero when a row misses, which a patched copy is meant to do, so
# the run counts when the bench printed its figures.
sim() {
    (cd "$root" && signoff sim "$config" "$1" --schematic --corner tt -D ota_netlist="$2") >"$3" 2>&1
    grep -q "^$1 tt: " "$3" || fail "signoff sim $1 printed no figures for $2 (see $3)"
}

# figure LOG BENCH NAME ...
figure() {
    local log=$1 bench=$2
    shift 2
    tclsh "$here/figures.tcl" "$log" "$bench" tt "$@" || fail "no figures in $log"
}

# scaled FACTOR NAME SUBCKT ...: a schematic copy; prints its path
scaled() {
    local factor=$1 name=$2
    shift 2
    tclsh "$here/scale.tcl" "$netlist" "$out/$name.spice" "$factor" "$@" >"$out/$name.scale.txt" \
        || fail "cannot scale $netlist by $factor"
    echo "$out/$name.spice"
}

# ------------------------------------------------------------------------------
# Feedforward sweep, 2 uA to 6 uA per side
# ------------------------------------------------------------------------------

model_library
tclsh "$root/benches/passives/header.tcl" "$library" tt nom nom >"$out/header.spice" \
    || fail "no model header for tt"

# point NAME FACTOR: the sweep deck on a copy with the feedforward scaled;
# prints its figures file
point() {
    local dir=$out/$1
    rm -rf "$dir"
    mkdir -p "$dir"
    tclsh "$here/scale.tcl" "$netlist" "$dir/netlist.spice" "$2" ota_ff_n ota_ff_p >"$dir/scale.txt" \
        || fail "cannot scale $netlist by $2"
    cp "$out/header.spice" "$here/sweep.sp" "$dir/"
    run_ngspice "$dir" sweep.sp sweep.log
    sed -n 's/^figure: //p' "$dir/sweep.log" >"$dir/figures.txt"
    echo "$dir/figures.txt"
}

# The CMFB moves vbn as the feedforward share changes, so the current does
# not follow the width exactly: each point prints the current it reached.
nominal=$(point ff_nominal 1) || exit 1
ff_nominal=$(tclsh "$here/pick.tcl" "$nominal" ff_ua) || fail "no ff_ua in $nominal"
table=$out/sweep.txt
printf '%-6s %8s %8s %8s %8s %8s %8s %10s %10s\n' \
    target factor ff_ua vbn_v gain_db gbw_mhz pm_deg hand_mhz gbw/hand >"$table"
for target in 2 3 4 5 6; do
    factor=$(awk -v t="$target" -v f="$ff_nominal" 'BEGIN { printf "%.5f", t / f }')
    figures=$(point "ff_$target" "$factor") || exit 1
    read -r ff vbn gain gbw pm hand < <(tclsh "$here/pick.tcl" "$figures" ff_ua vbn_v gain_db gbw_mhz pm_deg gbw_hand_mhz) \
        || fail "missing figures in $figures"
    awk -v t="$target" -v k="$factor" -v i="$ff" -v b="$vbn" -v g="$gain" -v u="$gbw" -v p="$pm" -v h="$hand" \
        'BEGIN { printf "%-6s %8s %8.3f %8.3f %8.2f %8.3f %8.2f %10.3f %10.3f\n", t, k, i, b, g, u, p, h, u / h }' \
        >>"$table"
done
cat "$table"

# ------------------------------------------------------------------------------
# Quarter-W input devices
# ------------------------------------------------------------------------------

# Every device gated by inp or inn: the main and feedforward pairs, both sides
quarter=$(scaled 0.25 quarter ota_main_n ota_main_p ota_ff_n ota_ff_p) || exit 1
sim ota_ac "$netlist" "$out/ac_nominal.log"
sim ota_ac "$quarter" "$out/ac_quarter.log"
read -r gain0 gbw0 < <(figure "$out/ac_nominal.log" ota_ac gain_db gbw_mhz) || exit 1
read -r gain1 gbw1 < <(figure "$out/ac_quarter.log" ota_ac gain_db gbw_mhz) || exit 1
{
    printf '%-10s %8s %8s\n' case gain_db gbw_mhz
    printf '%-10s %8.2f %8.3f\n' nominal "$gain0" "$gbw0"
    printf '%-10s %8.2f %8.3f\n' quarter_w "$gain1" "$gbw1"
} | tee "$out/quarter.txt"
