#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : noise bench and static noise case of the integrator
# ------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
# shellcheck source=benches/lib/common.sh
source "$root/benches/lib/common.sh"

# Mode, source form and length of the static record in clocks
mode=${1:-}
form=${2:-trrandom}
records=${3:-8}
points=${4:-8192}
settle=1024
case $mode in
    noise|static) ;;
    *) fail "usage: run.sh noise | static [trrandom|trnoise [RECORDS [POINTS]]]" ;;
esac
case $form in
    trrandom|trnoise) ;;
    *) fail "unknown source form $form" ;;
esac
[[ $records =~ ^[1-9][0-9]*$ ]] || fail "RECORDS must be a whole number, not $records"
[[ $points =~ ^[1-9][0-9]*$ ]] && [ "$points" -ge 1024 ] || fail "POINTS must be a whole number of at least 1024, not $points"

# The netlist must be flat, as extracted
for variable in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
    [ -n "${!variable:-}" ] || fail "$variable is not set"
done
[ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
need_tools ngspice tclsh
dir=$SIGNOFF_DIR
mkdir -p "$dir" || fail "cannot make $dir"

printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n' >"$dir/.spiceinit"

# figure lines of a log, each expected exactly once
figures() {  # log name...
    local log=$1 name count
    shift
    for name in "$@"; do
        count=$(grep -cE "^$name = " "$log")
        [ "$count" -eq 1 ] || fail "$log holds $count values of $name"
        grep -E "^$name = " "$log"
    done
}

# ------------------------------------------------------------------------------
# Kit resistor noise
# ------------------------------------------------------------------------------

tclsh "$here/resistors.tcl" units "$SIGNOFF_NETLIST" integrator "$SIGNOFF_HEADER" >"$dir/units.sp" \
    || fail "no reference units"
run_ngspice "$dir" units.sp units.log
tclsh "$here/resistors.tcl" inject "$SIGNOFF_NETLIST" integrator "$dir/units.log" >"$dir/resistors.inc" \
    || fail "no resistor noise sources"
tclsh "$here/resistors.tcl" classes "$SIGNOFF_NETLIST" integrator >"$dir/classes.txt" \
    || fail "no device classes"

# deck of the bench: header, netlist and resistor noise in place of the title
assemble() {  # template deck include...
    local template=$1 deck=$2 include
    shift 2
    {
        echo "* $(basename "$template") at $SIGNOFF_CORNER, written by benches/noise/run.sh"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        for include in resistors.inc "$@"; do
            echo ".include $include"
        done
        tail -n +2 "$template"
    } >"$dir/$deck"
}

# ------------------------------------------------------------------------------
# .noise of the netlist
# ------------------------------------------------------------------------------

assemble "$here/noise.sp" noise.sp
run_ngspice "$dir" noise.sp noise.log
if [ "$mode" = noise ]; then
    figures "$dir/noise.log" total_uv band_high_uv density_100hz_nv density_1khz_nv density_10khz_nv
    tclsh "$here/split.tcl" "$dir/devices.txt" "$dir/classes.txt" || fail "no split of the noise"
    tclsh "$here/source.tcl" "$dir/noise.log" || fail "no source sizing"
    exit 0
fi

# ------------------------------------------------------------------------------
# Static case: the sized source at the input of the held integrator
# ------------------------------------------------------------------------------

tclsh "$here/source.tcl" "$dir/noise.log" "$dir/source.inc" || fail "no source sizing"
{
    echo ".param settle = $settle records = $records points = $points"
    if [ "$form" = trrandom ]; then
        echo "vnoise noise 0 dc 0 trrandom(2 {clock} {clock / 2} {noise_sigma} 0)"
    else
        echo "vnoise noise 0 dc 0 trnoise({noise_sigma} {clock} 0 0)"
    fi
} >>"$dir/source.inc"
assemble "$here/static.sp" static.sp source.inc
run_ngspice "$dir" static.sp static.log
need_tools python3
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1
python3 "$here/static.py" --record "$dir/record.txt" --transfer "$dir/transfer.txt" \
    --source "$dir/source.inc" --records "$records" --points "$points" || fail "no static figures"
