#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : modulator bench of the first integrator
# ------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
# shellcheck source=benches/lib/common.sh
source "$root/benches/lib/common.sh"

usage="usage: run.sh short|full|overload sized|shaped|none|DENSITY_NV [MAX_STEP_NS]"
form=${1:-}
source_form=${2:-}
max_step=${3:-0}
hold=240
discard=256
# the overload form keeps the short form's tone and replaces it by a DC level
# of 0 dBFS for 2000 clocks from clock 1024 of its record, after more than a
# tone period
overload_from=0
overload_clocks=0
case $form in
    short)    points=8192;  tone_bin=11 ;;
    full)     points=65536; tone_bin=86 ;;
    overload) points=4096;  tone_bin=5.5; overload_from=1024; overload_clocks=2000 ;;
    *) fail "$usage" ;;
esac
case $source_form in
    sized|shaped|none) ;;
    *) [[ $source_form =~ ^[0-9]+(\.[0-9]+)?$ ]] && [ "$source_form" != 0 ] || fail "$usage" ;;
esac
[[ $max_step =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "MAX_STEP_NS must be a number of ns, not $max_step"

for variable in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
    [ -n "${!variable:-}" ] || fail "$variable is not set"
done
[ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
[ -f "$here/loop_constants.inc" ] || fail "no loop constants $here/loop_constants.inc"
need_tools ngspice tclsh python3
dir=$SIGNOFF_DIR
mkdir -p "$dir" || fail "cannot make $dir"
# well-bias nets of the OTA: flat in the extracted netlist, in xota in the schematic
if grep -qE '(^|[[:space:]])xota_vbn([[:space:]]|$)' "$SIGNOFF_NETLIST"; then
    vbn_probe=xdut.xota_vbn vbp_probe=xdut.xota_vbp
elif grep -qE '^xota[[:space:]]' "$SIGNOFF_NETLIST"; then
    vbn_probe=xdut.xota.vbn vbp_probe=xdut.xota.vbp
else
    fail "no OTA well-bias nets (xota_vbn or an instance xota) in $SIGNOFF_NETLIST"
fi
{
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n'
    printf 'set vbn_probe=%s\nset vbp_probe=%s\n' "$vbn_probe" "$vbp_probe"
} >"$dir/.spiceinit"
vdd=${SIGNOFF_VDD:-1.2}

# tone level in dBFS (0 dBFS is an amplitude of 0.9 V), half scale unless set
level=${SIGNOFF_LEVEL:--6.0206}
[[ $level =~ ^-?[0-9]+(\.[0-9]+)?$ ]] && awk -v level="$level" 'BEGIN { exit !(level <= 6) }' \
    || fail "SIGNOFF_LEVEL must be a level in dBFS of at most 6, not $level"
[ "$form" != overload ] || [ -z "${SIGNOFF_LEVEL:-}" ] || fail "the overload form takes no SIGNOFF_LEVEL"

# ------------------------------------------------------------------------------
# Input noise source
# ------------------------------------------------------------------------------
# sized: from the .noise run of the same netlist at the same corner, as the
# noise bench sizes it; DENSITY_NV: a white density given in nV/sqrt(Hz)
case $source_form in
    sized)
        SIGNOFF_DIR=$dir/noise bash "$root/benches/noise/run.sh" noise >"$dir/noise.out" \
            || fail "the noise bench failed (see $dir/noise.out)"
        tclsh "$root/benches/noise/source.tcl" "$dir/noise/noise.log" "$dir/run.inc" \
            || fail "no source sizing"
        ;;
    shaped)
        SIGNOFF_DIR=$dir/noise bash "$root/benches/noise/run.sh" noise >"$dir/noise.out" \
            || fail "the noise bench failed (see $dir/noise.out)"
        tclsh "$here/shape.tcl" "$dir/noise/density.txt" "$dir/run.inc" || fail "no shaped source"
        ;;
    none)
        echo ".param noise_sigma = 0" >"$dir/run.inc"
        ;;
    *)
        awk -v nv="$source_form" 'BEGIN {
            density = (nv * 1e-9) ^ 2
            printf "* Input noise source of %s nV/sqrt(Hz), written by benches/modulator/run.sh\n", nv
            printf ".param noise_sigma = %.8g\n", sqrt(density * 4e6 / 2)
            printf ".param noise_density = %.8g\n", density
        }' >"$dir/run.inc"
        ;;
esac
{
    echo ".param hold = $hold discard = $discard points = $points tone_bin = $tone_bin max_step = ${max_step}n"
    awk -v level="$level" 'BEGIN { printf ".param tone_v = %.10g\n", 0.9 * 10 ^ (level / 20) }'
    if [ "$source_form" = none ]; then
        echo "vnoise noise 0 dc 0"
    elif [ "$source_form" = shaped ]; then
        # trnoise puts its samples on multiples of the clock from zero, on the
        # register edges. A matched lossless line delays the source by half a
        # clock, so its corners fall at mid-clock like the trrandom steps. Runs
        # stopped with a timestep too small on a clock edge with and without it.
        echo "vnoise noise_grid 0 dc 0 trnoise({noise_sigma} {clock} {noise_exponent} {noise_flicker})"
        echo "tnoise noise_grid 0 noise 0 z0=1k td={clock / 2}"
        echo "rnoise noise 0 1k"
    else
        echo "vnoise noise 0 dc 0 trrandom(2 {clock} {clock / 2} {noise_sigma} 0)"
    fi
    if [ "$overload_clocks" -gt 0 ]; then
        # steps at mid-clock
        awk -v start=$(( hold + discard + overload_from )) -v clocks=$overload_clocks 'BEGIN {
            clock = 250e-9; edge = 1e-9
            from = (start + 0.5) * clock; to = from + clocks * clock
            printf "vover over 0 pwl(0 0 %.12e 0 %.12e 1 %.12e 1 %.12e 0)\n", from, from + edge, to, to + edge
        }'
    else
        echo "vover over 0 dc 0"
    fi
} >>"$dir/run.inc"
grep -E '^\.param noise_sigma = ' "$dir/run.inc" | awk '{ printf "source_sigma_uv = %.6g\n", $4 * 1e6 }'
echo "level_dbfs = $level"

# clock edges, as the deck reads them
awk -v clocks=$(( hold + discard + points + 1 )) 'BEGIN {
    clock = 250e-9
    print "* time clk, written by benches/modulator/run.sh"
    printf "%.12e 0s\n", 0
    for (n = 1; n <= clocks; n++) {
        printf "%.12e 1s\n", n * clock
        printf "%.12e 0s\n", (n + 0.5) * clock
    }
}' >"$dir/clock.txt"

# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------
{
    echo "* modulator.sp at ${SIGNOFF_CORNER:-its corner}, written by benches/modulator/run.sh"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $here/loop_constants.inc"
    echo ".include run.inc"
    tail -n +2 "$here/modulator.sp"
} >"$dir/modulator.sp"
start=$(date +%s)
run_ngspice "$dir" modulator.sp modulator.log
seconds=$(( $(date +%s) - start ))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
tclsh "$here/figures.tcl" "$dir/modulator.log" $(( hold + discard + points )) "$seconds" "$vdd" \
    >"$dir/figures.txt" || fail "no figures in $dir/modulator.log"
cat "$dir/figures.txt"
power=$(awk '$1 == "power_uw" && $2 == "=" { print $3 }' "$dir/figures.txt")
[ -n "$power" ] || fail "no power_uw in $dir/figures.txt"
if [ "$form" = overload ]; then
    tclsh "$here/recovery.tcl" "$dir/states.txt" "$overload_from" "$overload_clocks" \
        || fail "no recovery figures from $dir/states.txt"
    exit 0
fi
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1
python3 "$root/model/spectrum.py" --bits "$dir/bits.txt" --bin "$tone_bin" --points "$points" \
    --power-uw "$power" --above 732 --table "$dir/spectrum.txt" || fail "no spectrum of $dir/bits.txt"
