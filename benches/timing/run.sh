#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : timed transients of the first integrator
# ------------------------------------------------------------------------------
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
runs=${TIMING_RUNS:-$root/build/runs/timing}
clocks=256
short=64
full=8700
jobs=2
step_limit=6.25e-9
extracted=$root/build/extracted/integrator.spice

usage() {
    echo "usage: benches/timing/run.sh [--clocks K] [--short K] [--jobs J] [--extracted NETLIST] [N|x:CORNER[:kit|linear[:fine|clock|trnoise|quiet[:free|limited]]] ...]" >&2
    exit 2
}

while [ $# -gt 0 ]; do
    case $1 in
        --clocks) clocks=${2:-}; shift 2 ;;
        --short)  short=${2:-};  shift 2 ;;
        --jobs)   jobs=${2:-};   shift 2 ;;
        --extracted) extracted=${2:-}; shift 2 ;;
        -h|--help) usage ;;
        --*) usage ;;
        *) break ;;
    esac
done
for value in "$clocks" "$short" "$jobs"; do
    [[ $value =~ ^[0-9]+$ ]] && [ "$value" -gt 0 ] || usage
done
[ "$short" -lt "$clocks" ] || { echo "run.sh: --short must be below --clocks" >&2; exit 2; }
[ "$jobs" -le 2 ] || { echo "run.sh: at most two ngspice runs at once" >&2; exit 2; }

cases=("$@")
if [ ${#cases[@]} -eq 0 ]; then
    cases=(120:tt 120:ss 120:ff 120:tt:kit:clock:limited)
fi

# ------------------------------------------------------------------------------
# Tools and models
# ------------------------------------------------------------------------------

library=${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice
[ -n "${PDK_ROOT:-}" ] && [ -f "$library" ] || { echo "run.sh: no model library under PDK_ROOT" >&2; exit 1; }
for tool in ngspice tclsh /usr/bin/time; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

# name of the folder of a case at a length
folder() {
    echo "$runs/n$1_$2_$3_$4_$5_c$6"
}

run_one() {
    local transistors=$1 corner=$2 resistor=$3 input=$4 step=$5 length=$6
    local dir max_step=0 offset integrator probes
    dir=$(folder "$@")
    rm -rf "$dir"
    mkdir -p "$dir"
    [ "$step" = limited ] && max_step=$step_limit
    {
        echo "* header written by run.sh"
        echo ".lib $library $corner"
        echo ".csparam clocks=$length"
        echo ".csparam max_step=$max_step"
    } >"$dir/header.spice"

    # x stands for the extracted netlist, whose OTA nets carry the xota_ prefix
    if [ "$transistors" = x ]; then
        integrator=(-extracted "$extracted")
        probes="xdut.xota_vbn xdut.xota_vbp xdut.vgp xdut.vgn"
    else
        integrator=(-transistors "$transistors")
        probes="xdut.vbn xdut.vbp xdut.vgp xdut.vgn"
    fi

    # trnoise is given a seed, but its draws in ngspice 45 differ from run to
    # run all the same
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=4059\n' >"$dir/.spiceinit"
    printf 'set vbn_probe=%s\nset vbp_probe=%s\nset vgp_probe=%s\nset vgn_probe=%s\n' $probes >>"$dir/.spiceinit"
    if ! tclsh "$here/netlist.tcl" "${integrator[@]}" -clocks "$length" \
        -dir "$dir" -resistor "$resistor" -input "$input" >"$dir/netlist.txt" 2>&1; then
        echo "run.sh: netlist.tcl failed for $dir" >&2
        return 1
    fi
    (cd "$dir" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b "$here/timing.sp" >log.txt 2>&1)

    # first clock as the deck echoed it
    offset=$(sed -n 's/^max_step [^ ]* offset \([^ ]*\)$/\1/p' "$dir/log.txt")
    if ! tclsh "$here/clocks.tcl" "$dir/waves.txt" 250e-9 "$offset" "$length" \
        >"$dir/clocks.txt" 2>"$dir/clocks.err"; then
        cat "$dir/clocks.err" >&2
        return 1
    fi
}

# ------------------------------------------------------------------------------
# Runs, two at once at most
# ------------------------------------------------------------------------------

plan=()
for entry in "${cases[@]}"; do
    IFS=: read -r transistors corner resistor input step extra <<<"$entry"
    resistor=${resistor:-kit}
    input=${input:-clock}
    step=${step:-free}
    [[ $transistors =~ ^([0-9]+|x)$ ]] && [[ $corner =~ ^(tt|ss|ff)$ ]] && [ -z "${extra:-}" ] \
        && [[ $resistor =~ ^(kit|linear)$ ]] && [[ $input =~ ^(fine|clock|trnoise|quiet)$ ]] \
        && [[ $step =~ ^(free|limited)$ ]] \
        || { echo "run.sh: bad case $entry" >&2; usage; }
    if [ "$transistors" = x ]; then
        [ "$resistor" = kit ] || { echo "run.sh: the extracted netlist holds kit resistors only ($entry)" >&2; exit 2; }
        [ -f "$extracted" ] || { echo "run.sh: no extracted netlist $extracted" >&2; exit 1; }
    fi
    plan+=("$transistors $corner $resistor $input $step")
done

status=0
running=0
for entry in "${plan[@]}"; do
    for length in "$clocks" "$short"; do
        if [ "$running" -ge "$jobs" ]; then
            wait -n || status=1
            running=$((running - 1))
        fi
        # shellcheck disable=SC2086
        run_one $entry "$length" &
        running=$((running + 1))
    done
done
while [ "$running" -gt 0 ]; do
    wait -n || status=1
    running=$((running - 1))
done

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# The steady cost of a clock is taken from the difference of the two lengths,
# so that the supply ramp and the settling of the bias loops are counted once.
# A case without a maximum step is compared at the clock instants with the
# same case at 6.25 ns when the plan holds it.
summary=$runs/summary.txt

planned() {
    local entry
    for entry in "${plan[@]}"; do
        [ "$entry" = "$1" ] && return 0
    done
    return 1
}

{
    printf '%-5s %-6s %-6s %-7s %-7s %8s %7s %7s %8s %6s %7s %7s %8s %9s %8s %8s\n' \
        N corner model input step cpu_s points it/pt it/clk pt/clk ms/it s/clock min_full ref_clocks diff_mv cm_mv
    for entry in "${plan[@]}"; do
        # shellcheck disable=SC2086
        set -- $entry
        long_dir=$(folder "$@" "$clocks")
        short_dir=$(folder "$@" "$short")
        if ! tclsh "$here/usage.tcl" "$long_dir/log.txt" >"$long_dir/usage.txt" 2>"$long_dir/usage.err" \
            || ! tclsh "$here/usage.tcl" "$short_dir/log.txt" >"$short_dir/usage.txt" 2>"$short_dir/usage.err"; then
            printf '%-5s %-6s %-6s %-7s %-7s  failed: %s\n' "$1" "$2" "$3" "$4" "$5" \
                "$(cat "$long_dir/usage.err" "$short_dir/usage.err" 2>/dev/null | head -1)"
            status=1
            continue
        fi
        compared="- - -"
        reference=$(folder "$1" "$2" "$3" "$4" limited "$clocks")
        if [ "$5" = free ] && planned "$1 $2 $3 $4 limited"; then
            if tclsh "$here/compare.tcl" "$long_dir/clocks.txt" "$reference/clocks.txt" \
                >"$long_dir/compare.txt" 2>"$long_dir/compare.err"; then
                compared=$(awk '{ value[$1] = $2 } END { print value["clocks"], value["diff_mv"], value["common_mv"] }' \
                    "$long_dir/compare.txt")
            else
                compared="failed - -"
                status=1
            fi
        fi
        awk -v n="$1" -v corner="$2" -v model="$3" -v input="$4" -v step="$5" -v compared="$compared" \
            -v clocks="$clocks" -v short="$short" -v full="$full" -v step_limit="$step_limit" '
            FNR == 1 { file++ }
            { value[file, $1] = $2 }
            END {
                limit = step == "limited" ? step_limit : 0
                if (value[1, "max_step"] != limit || value[2, "max_step"] != limit) {
                    printf "%-5s %-6s %-6s %-7s %-7s  failed: the log gives a maximum step of %s\n",
                        n, corner, model, input, step, value[1, "max_step"]
                    exit 1
                }
                cpu = value[1, "analysis_s"]
                accepted = value[1, "accepted"]
                iterations = value[1, "iterations"]
                per_clock = (cpu - value[2, "analysis_s"]) / (clocks - short)
                total = cpu + (full - clocks) * per_clock
                split(compared, versus, " ")
                printf "%-5s %-6s %-6s %-7s %-7s %8.1f %7d %7.2f %8.1f %6.1f %7.3f %7.4f %8.2f %9s %8s %8s\n",
                    n, corner, model, input, step, cpu, value[1, "points"], iterations / accepted,
                    (iterations - value[2, "iterations"]) / (clocks - short),
                    (accepted - value[2, "accepted"]) / (clocks - short),
                    1000 * cpu / iterations, per_clock, total / 60, versus[1], versus[2], versus[3]
            }' "$long_dir/usage.txt" "$short_dir/usage.txt" || status=1
    done
    echo
    printf '%-5s %-6s %-6s %-7s %-7s %8s %8s %8s %8s %8s %8s %8s %8s\n' \
        N corner model input step idd_ua vrefp_ua diff_min diff_max cm_min cm_max vbn vbp
    for entry in "${plan[@]}"; do
        # shellcheck disable=SC2086
        set -- $entry
        long_dir=$(folder "$@" "$clocks")
        [ -s "$long_dir/usage.txt" ] || continue
        awk -v n="$1" -v corner="$2" -v model="$3" -v input="$4" -v step="$5" '
            { value[$1] = $2 }
            END {
                printf "%-5s %-6s %-6s %-7s %-7s %8.2f %8.2f %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f\n",
                    n, corner, model, input, step, -1e6 * value["supply_ua"], -1e6 * value["vrefp_ua"],
                    value["diff_min"], value["diff_max"], value["common_min"], value["common_max"],
                    value["vbn_mean"], value["vbp_mean"]
            }' "$long_dir/usage.txt"
    done
} >"$summary"
cat "$summary"

exit $status
