# ------------------------------------------------------------------------------
# test_timing.sh : timing log reader and synthetic netlist
# ------------------------------------------------------------------------------

timing_cases=tests/cases/timing
timing_usage=benches/timing/usage.tcl
timing_netlist=benches/timing/netlist.tcl
timing_clocks=benches/timing/clocks.tcl
timing_compare=benches/timing/compare.tcl
timing_tmp=$TEST_TMP/timing
mkdir -p "$timing_tmp"

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

run_case timing_usage_good pass --says "iterations 2814" -- \
    tclsh $timing_usage $timing_cases/good.txt
run_case timing_usage_step pass --says "max_step 6.25e-09" -- \
    tclsh $timing_usage $timing_cases/good.txt
run_case timing_usage_end_within_rounding pass --says "accepted 998" -- \
    tclsh $timing_usage $timing_cases/end_within_rounding.txt
run_case timing_usage_short_end fail --says "ended at 3.999991E-06" -- \
    tclsh $timing_usage $timing_cases/short_end.txt
run_case timing_usage_long_end fail --says "ended at 4.000009E-06" -- \
    tclsh $timing_usage $timing_cases/long_end.txt
run_case timing_usage_missing_file fail --says "no log" -- \
    tclsh $timing_usage $timing_cases/absent.txt
run_case timing_usage_no_argument fail --says "usage" -- \
    tclsh $timing_usage
run_case timing_usage_empty fail --says "found 0" -- \
    tclsh $timing_usage $timing_cases/empty.txt
run_case timing_usage_missing_field fail --says "for rejected, found 0" -- \
    tclsh $timing_usage $timing_cases/missing_field.txt
run_case timing_usage_missing_step fail --says "for max_step, found 0" -- \
    tclsh $timing_usage $timing_cases/missing_step.txt
run_case timing_usage_failed_measure fail --says "for diff_min, found 0" -- \
    tclsh $timing_usage $timing_cases/failed_measure.txt
run_case timing_usage_two_reports fail --says "found 2" -- \
    tclsh $timing_usage $timing_cases/two_reports.txt
run_case timing_usage_garbled_number fail --says "not a number" -- \
    tclsh $timing_usage $timing_cases/garbled_number.txt
run_case timing_usage_garbled_offset fail --says "offset is not a number" -- \
    tclsh $timing_usage $timing_cases/garbled_offset.txt
run_case timing_usage_fractional_count fail --says "not a count" -- \
    tclsh $timing_usage $timing_cases/fractional_count.txt
run_case timing_usage_points_mismatch fail --says "do not add up" -- \
    tclsh $timing_usage $timing_cases/points_mismatch.txt
run_case timing_usage_timestep_too_small fail --says "did not finish" -- \
    tclsh $timing_usage $timing_cases/timestep_too_small.txt

# ------------------------------------------------------------------------------
# Clock-instant reader
# ------------------------------------------------------------------------------

run_case timing_clocks_on_points pass --says "2 5.000000000e-07 6.000000000e-02 4.480000000e-01" -- \
    tclsh $timing_clocks $timing_cases/waves_good.txt 250e-9 0 2
run_case timing_clocks_between_points pass --says "1 3.750000000e-07 4.500000000e-02 4.495000000e-01" -- \
    tclsh $timing_clocks $timing_cases/waves_good.txt 250e-9 1.25e-7 1
run_case timing_clocks_end_within_rounding pass --says "2 5.000000000e-07 6.000000000e-02" -- \
    tclsh $timing_clocks $timing_cases/waves_end_within_rounding.txt 250e-9 0 2
run_case timing_clocks_short_end fail --says "before clock 2" -- \
    tclsh $timing_clocks $timing_cases/waves_short_end.txt 250e-9 0 2
run_case timing_clocks_past_end fail --says "before clock 3" -- \
    tclsh $timing_clocks $timing_cases/waves_good.txt 250e-9 0 3
run_case timing_clocks_late_start fail --says "after the first clock" -- \
    tclsh $timing_clocks $timing_cases/waves_late_start.txt 250e-9 0 2
run_case timing_clocks_missing_file fail --says "no waves" -- \
    tclsh $timing_clocks $timing_cases/absent.txt 250e-9 0 2
run_case timing_clocks_empty fail --says "not a header" -- \
    tclsh $timing_clocks $timing_cases/waves_empty.txt 250e-9 0 2
run_case timing_clocks_wrong_header fail --says "not a header" -- \
    tclsh $timing_clocks $timing_cases/waves_wrong_header.txt 250e-9 0 2
run_case timing_clocks_one_point fail --says "fewer than two" -- \
    tclsh $timing_clocks $timing_cases/waves_one_point.txt 250e-9 0 2
run_case timing_clocks_garbled_number fail --says "not a number" -- \
    tclsh $timing_clocks $timing_cases/waves_garbled_number.txt 250e-9 0 2
run_case timing_clocks_missing_field fail --says "has 4 fields, not 5" -- \
    tclsh $timing_clocks $timing_cases/waves_missing_field.txt 250e-9 0 2
run_case timing_clocks_time_back fail --says "time goes back" -- \
    tclsh $timing_clocks $timing_cases/waves_time_back.txt 250e-9 0 2
run_case timing_clocks_bad_count fail --says "not a positive integer" -- \
    tclsh $timing_clocks $timing_cases/waves_good.txt 250e-9 0 2.5
run_case timing_clocks_bad_offset fail --says "not a time" -- \
    tclsh $timing_clocks $timing_cases/waves_good.txt 250e-9 "" 2
run_case timing_clocks_no_argument fail --says "usage" -- \
    tclsh $timing_clocks $timing_cases/waves_good.txt

# ------------------------------------------------------------------------------
# Comparison at the clock instants
# ------------------------------------------------------------------------------

run_case timing_compare_largest_first pass --says "diff_mv 3.0000 clock 1" -- \
    tclsh $timing_compare $timing_cases/clocks_first.txt $timing_cases/clocks_reference.txt
run_case timing_compare_largest_last pass --says "diff_mv 3.0000 clock 3" -- \
    tclsh $timing_compare $timing_cases/clocks_last.txt $timing_cases/clocks_reference.txt
run_case timing_compare_common_last pass --says "common_mv 0.4000 clock 3" -- \
    tclsh $timing_compare $timing_cases/clocks_first.txt $timing_cases/clocks_reference.txt
run_case timing_compare_common_first pass --says "common_mv 0.4000 clock 1" -- \
    tclsh $timing_compare $timing_cases/clocks_last.txt $timing_cases/clocks_reference.txt
run_case timing_compare_swapped pass --says "diff_mv 3.0000 clock 3" -- \
    tclsh $timing_compare $timing_cases/clocks_reference.txt $timing_cases/clocks_last.txt
run_case timing_compare_time_within pass --says "diff_mv 0.0000" -- \
    tclsh $timing_compare $timing_cases/clocks_time_within.txt $timing_cases/clocks_reference.txt
run_case timing_compare_time_past fail --says "clock 2 is at 5.000011000e-07" -- \
    tclsh $timing_compare $timing_cases/clocks_time_past.txt $timing_cases/clocks_reference.txt
run_case timing_compare_count fail --says "holds 2 clocks" -- \
    tclsh $timing_compare $timing_cases/clocks_two.txt $timing_cases/clocks_reference.txt
run_case timing_compare_missing_file fail --says "no clock file" -- \
    tclsh $timing_compare $timing_cases/clocks_first.txt $timing_cases/absent.txt
run_case timing_compare_empty fail --says "no clocks" -- \
    tclsh $timing_compare $timing_cases/clocks_empty.txt $timing_cases/clocks_reference.txt
run_case timing_compare_garbled_number fail --says "not a number" -- \
    tclsh $timing_compare $timing_cases/clocks_garbled.txt $timing_cases/clocks_reference.txt
run_case timing_compare_missing_field fail --says "has 3 fields, not 4" -- \
    tclsh $timing_compare $timing_cases/clocks_missing_field.txt $timing_cases/clocks_reference.txt
run_case timing_compare_skipped_clock fail --says "line 3 is clock 4" -- \
    tclsh $timing_compare $timing_cases/clocks_skipped.txt $timing_cases/clocks_reference.txt

# ------------------------------------------------------------------------------
# Netlist generator
# ------------------------------------------------------------------------------

# transistors, dummies, resistors and tiles written for one size
timing_count() {
    local transistors=$1 dir=$timing_tmp/n$1
    rm -rf "$dir"
    mkdir -p "$dir"
    tclsh $timing_netlist -transistors "$transistors" -clocks 4 -dir "$dir" || return 1
    local file=$dir/integrator.spice
    local mos dummies resistors tiles drivers
    mos=$(grep -cE '^x.* sky130_fd_pr__[np]fet_01v8 ' "$file")
    dummies=$(awk '$1 ~ /^xdummy_/ && $2 == $3 && $3 == $4' "$file" | wc -l)
    resistors=$(grep -c '^x.* sky130_fd_pr__res_xhigh_po_0p69 ' "$file")
    tiles=$(grep -c '^x.* sky130_fd_pr__cap_mim_m3_1 ' "$file")
    drivers=$(grep -cE '^xdac_[pn][1-6]_p +dac_[pn][1-6] +d[pn][1-6] +vrefp +vrefp +sky130_fd_pr__pfet_01v8 w=20.000 l=0.15$' "$file")
    echo "mos $mos dummies $dummies resistors $resistors tiles $tiles drivers $drivers"
    [ "$mos" -eq "$transistors" ] && [ "$resistors" -eq 32 ] && [ "$tiles" -eq 102 ] && [ "$drivers" -eq 12 ] \
        && [ "$dummies" -ge $((transistors / 10)) ] && [ "$dummies" -le $((transistors / 10 + 1)) ]
}

run_case timing_netlist_count_100 pass --says "mos 100 dummies 10 " -- timing_count 100
run_case timing_netlist_count_120 pass --says "mos 120 dummies 12 resistors 32 tiles 102 drivers 12" -- timing_count 120
run_case timing_netlist_count_251 pass --says "mos 251 " -- timing_count 251
run_case timing_netlist_count_400 pass --says "mos 400 dummies 40 " -- timing_count 400
run_case timing_netlist_least pass --says "mos 69 " -- timing_count 69
run_case timing_netlist_too_few fail --says "fewer than one finger" -- timing_count 68
run_case timing_netlist_bad_resistor fail --says "kit or linear" -- \
    tclsh $timing_netlist -transistors 100 -clocks 4 -dir "$timing_tmp" -resistor ideal
run_case timing_netlist_bad_input fail --says "fine, clock, trnoise or quiet" -- \
    tclsh $timing_netlist -transistors 100 -clocks 4 -dir "$timing_tmp" -input noise
run_case timing_netlist_bad_count fail --says "positive integer" -- \
    tclsh $timing_netlist -transistors 1e2 -clocks 4 -dir "$timing_tmp"
run_case timing_netlist_missing_folder fail --says "existing folder" -- \
    tclsh $timing_netlist -transistors 100 -clocks 4 -dir "$timing_tmp/absent"

# ------------------------------------------------------------------------------
# Resistor units and tiles from the leaf library
# ------------------------------------------------------------------------------

# units by role, written from a library with its own lengths (tap 50.5 um,
# sense 40.25 um, tile 12.5 um)
timing_units() {
    local dir=$timing_tmp/units
    rm -rf "$dir"
    mkdir -p "$dir"
    tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$dir" -leaves $timing_cases/leaves_good || return 1
    awk '
        $5 != "sky130_fd_pr__res_xhigh_po_0p69" && $4 != "sky130_fd_pr__cap_mim_m3_1" { next }
        $1 ~ /^xr1_[pn]_[1-6]$/ { side = substr($1, 5, 1)
            r1 += $2 == "in" side && $3 == "vg" side && $4 == "vss" && $6 == "l=50.5" }
        $1 ~ /^xrdac_[pn][1-6]$/ { side = substr($1, 7, 1)
            taps += $2 == "dac_" substr($1, 7, 2) && $3 == "vg" side && $4 == "vss" && $6 == "l=50.5" }
        $1 ~ /^xrsense_[pn]_1$/ { side = substr($1, 9, 1)
            sense += $2 == "out" side && $3 == "sense_" side "_1" && $6 == "l=40.25" }
        $1 ~ /^xrsense_[pn]_2$/ { side = substr($1, 9, 1)
            sense += $2 == "sense_" side "_1" && $3 == "sense" && $6 == "l=40.25" }
        $2 == "vss" && $3 == "vss" && $4 == "vss" { dummies[$6]++ }
        $4 == "sky130_fd_pr__cap_mim_m3_1" { tiles += $5 == "w=12.5" && $6 == "l=12.5" }
        END {
            printf "r1 %d taps %d sense %d dummies %d/%d tiles %d\n",
                r1, taps, sense, dummies["l=50.5"], dummies["l=40.25"], tiles
        }' "$dir/integrator.spice"
}

run_case timing_netlist_units pass --says "r1 12 taps 12 sense 4 dummies 2/2 tiles 102" -- timing_units
for leaves in no_tap two_taps; do
    run_case timing_netlist_leaves_$leaves fail --says "expected one line setting res(tap_l)" -- \
        tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$timing_tmp" -leaves $timing_cases/leaves_$leaves
done
run_case timing_netlist_leaves_garbled_tap fail --says "res(tap_l) is not a positive length (5O.5)" -- \
    tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$timing_tmp" -leaves $timing_cases/leaves_garbled_tap
run_case timing_netlist_leaves_wrong_model fail --says "does not match res(width)" -- \
    tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$timing_tmp" -leaves $timing_cases/leaves_wrong_model
run_case timing_netlist_leaves_no_mim fail --says "no leaf library" -- \
    tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$timing_tmp" -leaves $timing_cases/leaves_no_mim
run_case timing_netlist_leaves_missing fail --says "no leaf library" -- \
    tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$timing_tmp" -leaves $timing_cases/absent

# ------------------------------------------------------------------------------
# Input forms
# ------------------------------------------------------------------------------

# offset, noise points and tap edges of one form over eight clocks, each with
# its phase in the 250 ns clock (edges are due 5 ns and 7 ns after a clock)
timing_input() {
    local input=$1 dir=$timing_tmp/input_$1
    rm -rf "$dir"
    mkdir -p "$dir"
    tclsh $timing_netlist -transistors 120 -clocks 8 -dir "$dir" -input "$input" >/dev/null || return 1
    awk '
        /^\.csparam offset=/ { print "offset", substr($2, 8) }
        /^v/ { source = $1 }
        /trnoise\(/ { print "trnoise", $0 }
        /^\+ [0-9]/ && $2 > 0 {
            phase = ($2 * 1e9) % 250
            if (source ~ /^vnoise/) noise[phase]++
            else edges[phase]++
        }
        END {
            for (phase in noise) print "noise", phase, noise[phase]
            for (phase in edges) print "edge", phase
        }' "$dir/stimulus.spice" | sort -k1,1 -k2,2n | paste -sd ' '
}

run_case timing_input_fine pass --says "edge 5 edge 7 noise 0 16 noise 62.5 16 noise 125 16 noise 187.5 16 offset 0.0" -- \
    timing_input fine
run_case timing_input_clock pass --says "edge 5 edge 7 noise 125 16 offset 0.0" -- \
    timing_input clock
run_case timing_input_trnoise pass --says "edge 130 edge 132 offset 1.25e-7 trnoise" -- \
    timing_input trnoise
run_case timing_input_trnoise_sources pass --says "vnoise_p inp tone_p dc 0 trnoise(8.5000e-05 2.5000e-07 0 0)" -- \
    timing_input trnoise
run_case timing_input_quiet pass --says "edge 5 edge 7 offset 0.0" -- \
    timing_input quiet

# ------------------------------------------------------------------------------
# Linear resistor copy
# ------------------------------------------------------------------------------

# resistance of one tap unit with 0.1 V across it, kit model and linear copy,
# at a corner of the resistors
timing_linear() {
    local corner=$1 dir=$timing_tmp/linear_$1
    rm -rf "$dir"
    mkdir -p "$dir"
    tclsh $timing_netlist -transistors 120 -clocks 4 -dir "$dir" -resistor linear >/dev/null || return 1
    local copies length
    copies=$(grep -c '^x.* timing_segment l=' "$dir/integrator.spice")
    length=$(awk '$1 == "xr1_p_1" { print $6 }' "$dir/integrator.spice")
    echo "copies $copies $length"
    [ "$copies" -eq 32 ] && [ -n "$length" ] || return 1
    {
        echo "* tap unit, kit model against the linear copy"
        echo ".lib ${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice $corner"
        sed -n '/^\.subckt timing_segment/,/^\.ends timing_segment/p' "$dir/integrator.spice"
        echo "vkit kit 0 0.1"
        echo "vcopy copy 0 0.1"
        echo "xkit kit 0 0 sky130_fd_pr__res_xhigh_po_0p69 $length"
        echo "xcopy copy 0 0 timing_segment $length"
        echo ".control"
        echo "op"
        echo "let kit = -0.1 / i(vkit)"
        echo "let copy = -0.1 / i(vcopy)"
        echo "echo resistance \$&kit \$&copy"
        echo ".endc"
        echo ".end"
    } >"$dir/unit.sp"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$dir/.spiceinit"
    (cd "$dir" && ngspice -b unit.sp >unit.log 2>&1) || return 1
    awk '$1 == "resistance" { found++; kit = $2; copy = $3 }
        END {
            if (found != 1 || kit <= 0) { print "no resistance in the log"; exit 1 }
            printf "kit %.1f ohm copy %.1f ohm ratio %.5f\n", kit, copy, copy / kit
            exit (copy / kit > 1.001 || copy / kit < 0.999)
        }' "$dir/unit.log"
}

for corner in tt ll hh; do
    run_case timing_linear_$corner pass --says "ratio" -- timing_linear $corner
done

# ------------------------------------------------------------------------------
# trnoise seed
# ------------------------------------------------------------------------------

# Two runs of one trnoise deck with a fixed rndseed. The draws of ngspice 45
# differ from run to run; this case fails once a release makes them repeat,
# and the simulation-budget datasheet must then change.
timing_trnoise_repeat() {
    local dir=$timing_tmp/trnoise_repeat
    rm -rf "$dir"
    mkdir -p "$dir"
    {
        echo "* trnoise with a fixed seed"
        echo "vnoise noise 0 dc 0 trnoise(1m 250n 0 0)"
        echo "rload noise 0 1k"
        echo ".control"
        echo "tran 10n 2u 0 10n"
        echo "wrdata noise.txt v(noise)"
        echo ".endc"
        echo ".end"
    } >"$dir/noise.sp"
    printf 'set num_threads=1\nset rndseed=4059\n' >"$dir/.spiceinit"
    for run in 1 2; do
        (cd "$dir" && ngspice -b noise.sp >run$run.log 2>&1 && mv noise.txt noise$run.txt) || return 1
        [ "$(wc -l <"$dir/noise$run.txt")" -gt 100 ] || return 1
    done
    if cmp -s "$dir/noise1.txt" "$dir/noise2.txt"; then
        echo "trnoise repeats with rndseed"
    else
        echo "trnoise draws differ between runs with rndseed"
    fi
}

run_case timing_trnoise_seed_ignored pass --says "draws differ between runs" -- timing_trnoise_repeat
