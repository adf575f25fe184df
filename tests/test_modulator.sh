# ------------------------------------------------------------------------------
# test_modulator.sh : spectrum script, modulator bench and the Python loop
# ------------------------------------------------------------------------------

modulator_tmp=$TEST_TMP/modulator
modulator_cases=tests/cases/modulator
mkdir -p "$modulator_tmp"

# ------------------------------------------------------------------------------
# Spectrum script on bit streams
# ------------------------------------------------------------------------------

spectrum() {  # stream [bin [points [options...]]]
    python3 model/spectrum.py --bits "$modulator_tmp/streams/$1" --bin "${2:-11}" --points "${3:-8192}" "${@:4}"
}

run_case modulator_streams_written pass -- python3 $modulator_cases/stream.py "$modulator_tmp/streams"
run_case spectrum_good_stream pass --says "sndr_db = " -- spectrum good.txt
run_case spectrum_wrong_bin fail --says "not the stated tone bin 13" -- spectrum good.txt 13
run_case spectrum_empty_stream fail --says "holds no bit" -- spectrum empty.txt
run_case spectrum_truncated_stream fail --says "holds 8000 bits, not 8192" -- spectrum truncated.txt
run_case spectrum_garbled_stream fail --says "line 101: unparsed line" -- spectrum garbled.txt
run_case spectrum_short_line fail --says "line 301: unparsed line" -- spectrum short_line.txt
run_case spectrum_not_a_bit fail --says "0.5 is not a bit of +1 or -1" -- spectrum not_a_bit.txt
run_case spectrum_no_stream fail --says "cannot read" -- spectrum none.txt
run_case spectrum_longer_than_stated fail --says "holds 8192 bits, not 4096" -- spectrum good.txt 11 4096

# the largest spur lies next to the tone's guard span in the quiet stream, and
# must not take in the tone's main lobe (it read -6.0 dBc when it did)
spur_below() {  # stream bin points dbc
    spectrum "$1" "$2" "$3" | awk -v limit="$4" '$1 == "spur_dbc" { found = 1; print; exit !($3 < limit) }
                                                 END { if (!found) exit 2 }'
}
run_case spectrum_spur_off_the_tone pass -- spur_below good.txt 11 8192 -80

# Dithered stream: bits of mean 0.5 sin and a white error of variance 0.875,
# so the noise from 732 Hz to 20 kHz reads 10 log10(0.875 x 2 x 19268 / 4e6)
# = -17.73 dBFS by hand, and the scatter of 317 counted bins keeps one record
# within 0.6 dB of it
noise_above() {  # low high
    spectrum dithered.txt 86 65536 --above 732 | awk -v low="$1" -v high="$2" '
        $1 == "noise_above_dbfs" { found = 1; print; exit !($3 > low && $3 < high) }
        END { if (!found) exit 2 }'
}
run_case spectrum_noise_above_hand pass -- noise_above -18.33 -17.13
run_case spectrum_noise_above_sigma pass --says "noise_above_sigma = 0.2952" -- spectrum good.txt 11 8192 --above 732
run_case spectrum_above_outside_band fail --says "--above must lie inside the band" -- spectrum good.txt 11 8192 --above 10

# Table: the tone's row peaks at its level, -6.02 dBFS, and the floor of
# 8.82 uVrms over the band reads 10 log10((8.82e-6 / 0.9)^2 / 19980 x 2e6
# x 4 x 2.0044 / 8192) = -110.265 dBFS a bin at 8192 points (2.0044 bins is
# the noise bandwidth of the window)
table_tone() {
    spectrum good.txt 11 8192 --table "$modulator_tmp/table.txt" >/dev/null || return 2
    awk '$1 > 5370 && $1 < 5372 { found = 1; print; exit !($4 > -6.03 && $4 < -6.01) } END { if (!found) exit 2 }' \
        "$modulator_tmp/table.txt"
}
table_rising() {
    awk '!/^#/ { if (rows && $1 <= last) bad = 1; last = $1; rows++ }
         END { print rows " rows"; exit bad || !(rows > 100) }' \
        "$modulator_tmp/table.txt"
}
run_case spectrum_table_tone pass -- table_tone
run_case spectrum_table_floor pass --says "# floor_dbfs = -110.265" -- cat "$modulator_tmp/table.txt"
run_case spectrum_table_rising pass -- table_rising
run_case spectrum_table_unwritable fail --says "cannot write" -- spectrum good.txt 11 8192 --table /nonexistent/table.txt

# ------------------------------------------------------------------------------
# Bench with the behavioural first integrator against the Python loop
# ------------------------------------------------------------------------------

# a header of the kit at tt, for the bench's tap unit and MiM tile
modulator_header() {
    {
        echo "* tt"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
        echo ".option seed=1"
        echo ".temp 27"
        echo ".param vdd=1.2"
    } >"$modulator_tmp/header.spice"
}
modulator_header

ideal_run() {  # folder form source
    SIGNOFF_HEADER=$modulator_tmp/header.spice SIGNOFF_NETLIST=$ROOT/$modulator_cases/ideal_integrator.spice \
        SIGNOFF_DIR=$modulator_tmp/$1 SIGNOFF_CORNER=tt bash benches/modulator/run.sh "$2" "$3"
}
compare() {  # folder points bin args...
    local folder=$1 points=$2 bin=$3
    shift 3
    python3 benches/modulator/compare.py --run "$modulator_tmp/$folder" --points "$points" --bin "$bin" \
        --c1 0.333441 "$@"
}

# Two runs side by side, one thread each: no source over the full-form record,
# and a white source of 200 nV/sqrt(Hz) over the short form
ideal_runs() {
    rm -rf "$modulator_tmp/quiet" "$modulator_tmp/noise" "$modulator_tmp/quiet.out" "$modulator_tmp/noise.out"
    ideal_run quiet full none >"$modulator_tmp/quiet.out" 2>&1 &
    local quiet=$!
    ideal_run noise short 200 >"$modulator_tmp/noise.out" 2>&1
    local noise=$?
    wait $quiet || return 1
    return $noise
}
run_case modulator_ideal_runs pass -- ideal_runs
run_case modulator_ideal_quiet_run pass --says "sndr_db = " -- cat "$modulator_tmp/quiet.out"
run_case modulator_ideal_noise_run pass --says "source_sigma_uv = 282.843" -- cat "$modulator_tmp/noise.out"

# the quiet run against the model's mean over 16 start phases, and the noisy
# one against the model fed with its draws
compare_both() {
    rm -f "$modulator_tmp/compare_quiet.out" "$modulator_tmp/compare_noise.out"
    compare quiet 65536 86 >"$modulator_tmp/compare_quiet.out" 2>&1 &
    local quiet=$!
    compare noise 8192 11 --draws --shifts 4 >"$modulator_tmp/compare_noise.out" 2>&1
    wait $quiet
    return 0
}
compare_both
run_case modulator_ideal_quiet_model pass --says "PASS compare" -- cat "$modulator_tmp/compare_quiet.out"
run_case modulator_ideal_noise_model pass --says "PASS compare" -- cat "$modulator_tmp/compare_noise.out"

# the comparison's bound, just past the difference of the quiet run both ways
compare_bound() {  # offset
    local difference
    difference=$(grep -E '^difference_db = ' "$modulator_tmp/compare_quiet.out" | awk '{ print $3 }')
    [ -n "$difference" ] || { echo "no difference_db of the quiet run"; return 2; }
    compare quiet 65536 86 --tolerance "$(awk -v d="$difference" -v o="$1" 'BEGIN { d = d < 0 ? -d : d; print d + o }')"
}
run_case modulator_compare_bound_just_above pass --says "PASS compare" -- compare_bound 0.001
run_case modulator_compare_bound_just_below fail --says "FAIL compare" -- compare_bound -0.001

# inputs that the comparison refuses
run_case modulator_compare_no_run fail --says "cannot read" -- compare nowhere 65536 86
run_case modulator_compare_points_off fail --says "holds 65536 bits, not 8192" -- compare quiet 8192 11
run_case modulator_compare_no_draws fail --says "holds no draws column" -- \
    bash -c "mkdir -p $modulator_tmp/two && cp $modulator_tmp/noise/modulator.log $modulator_tmp/two/ && \
             awk '{ print \$1, \$2 }' $modulator_tmp/noise/bits.txt >$modulator_tmp/two/bits.txt && \
             python3 benches/modulator/compare.py --run $modulator_tmp/two --points 8192 --bin 11 --c1 0.333441 --draws"

# Level and overload forms: a quiet short run at -20 dBFS, whose tone reads
# -20 dBFS and matches the model at that level within 3 dB (the model's
# start phases scatter by 1.7 dB there) and not 6 dB either side, and the
# overload form, whose loop recovers
ideal_level_runs() {
    rm -rf "$modulator_tmp/level" "$modulator_tmp/overload"
    SIGNOFF_LEVEL=-20 ideal_run level short none >"$modulator_tmp/level.out" 2>&1 &
    local level=$!
    ideal_run overload overload none >"$modulator_tmp/overload.out" 2>&1
    local overload=$?
    wait $level || return 1
    return $overload
}
signal_near() {  # output level
    awk -v level="$2" '$1 == "signal_dbfs" { found = 1; print; exit !($3 > level - 0.05 && $3 < level + 0.05) }
                       END { if (!found) exit 2 }' "$1"
}
run_case modulator_ideal_level_runs pass -- ideal_level_runs
run_case modulator_ideal_level_signal pass -- signal_near "$modulator_tmp/level.out" -20
run_case modulator_ideal_level_model pass --says "PASS compare" -- compare level 8192 11 --level -20 --tolerance 3
run_case modulator_ideal_level_model_low fail --says "FAIL compare" -- compare level 8192 11 --level -26 --tolerance 3
run_case modulator_ideal_level_model_high fail --says "FAIL compare" -- compare level 8192 11 --level -14 --tolerance 3
run_case modulator_ideal_overload pass --says "recovery_clocks = " -- cat "$modulator_tmp/overload.out"
run_case modulator_level_garbled fail --says "SIGNOFF_LEVEL must be a level" -- \
    bash -c "SIGNOFF_LEVEL=-20dB SIGNOFF_HEADER=$modulator_tmp/header.spice SIGNOFF_NETLIST=$ROOT/$modulator_cases/ideal_integrator.spice \
             SIGNOFF_DIR=$modulator_tmp/refused bash benches/modulator/run.sh short none"
run_case modulator_overload_with_level fail --says "takes no SIGNOFF_LEVEL" -- \
    bash -c "SIGNOFF_LEVEL=-20 SIGNOFF_HEADER=$modulator_tmp/header.spice SIGNOFF_NETLIST=$ROOT/$modulator_cases/ideal_integrator.spice \
             SIGNOFF_DIR=$modulator_tmp/refused bash benches/modulator/run.sh overload none"
run_case modulator_compare_corner_unknown fail --says "invalid choice" -- \
    python3 benches/modulator/compare.py --run "$modulator_tmp/level" --points 8192 --bin 11 --corner nokit

# ------------------------------------------------------------------------------
# Arguments the bench refuses
# ------------------------------------------------------------------------------

run_case modulator_form_unknown fail --says "usage: run.sh short|full" -- ideal_run refused long none
run_case modulator_source_unknown fail --says "usage: run.sh short|full" -- ideal_run refused short loud
run_case modulator_source_zero fail --says "usage: run.sh short|full" -- ideal_run refused short 0
run_case modulator_step_garbled fail --says "MAX_STEP_NS must be a number" -- \
    bash -c "SIGNOFF_HEADER=$modulator_tmp/header.spice SIGNOFF_NETLIST=$ROOT/$modulator_cases/ideal_integrator.spice \
             SIGNOFF_DIR=$modulator_tmp/refused bash benches/modulator/run.sh short none 6.25ns"
run_case modulator_no_header fail --says "no header" -- \
    bash -c "SIGNOFF_HEADER=$modulator_tmp/none.spice SIGNOFF_NETLIST=$ROOT/$modulator_cases/ideal_integrator.spice \
             SIGNOFF_DIR=$modulator_tmp/refused bash benches/modulator/run.sh short none"

# ------------------------------------------------------------------------------
# Figures of a run from its log
# ------------------------------------------------------------------------------

figures() {  # log [vdd]
    tclsh benches/modulator/figures.tcl "$modulator_cases/$1" 8688 16 "${2:-1.2}"
}
run_case modulator_figures_good pass --says "current_ua = 0.2012" -- figures log_good.txt
run_case modulator_figures_iterations pass --says "iterations_per_clock = 41.68" -- figures log_good.txt
run_case modulator_figures_power pass --says "power_uw = 0.24144" -- figures log_good.txt
run_case modulator_figures_no_k_rc fail --says "holds 0 values of k_rc" -- figures log_no_k_rc.txt
run_case modulator_figures_garbled fail --says "x2_peak is not a number" -- figures log_garbled_peak.txt
run_case modulator_figures_twice fail --says "holds 2 values of x3_peak" -- figures log_peak_twice.txt
run_case modulator_figures_no_usage fail --says "no 'Transient iterations' line" -- figures log_no_iterations.txt
run_case modulator_figures_k_rc_zero fail --says "k_rc is not positive" -- figures log_k_rc_zero.txt
run_case modulator_figures_k_rc_small pass --says "k_rc = 1e-06" -- figures log_k_rc_small.txt
run_case modulator_figures_no_log fail --says "cannot read" -- figures none.txt
run_case modulator_figures_no_vbp fail --says "holds 0 values of vbp_lo" -- figures log_no_vbp.txt
run_case modulator_figures_vdd_garbled fail --says "VDD must be a positive number" -- figures log_good.txt 1.2V

# well biases against the window of 0.05 V to 0.35 V, each bound from both sides
run_case modulator_wells_inside pass --says "well_flag = 0" -- figures log_good.txt
run_case modulator_wells_vbn_at_limit pass --says "well_flag = 0" -- figures log_vbn_at_limit.txt
run_case modulator_wells_vbn_below pass --says "well_flag = 1" -- figures log_vbn_below.txt
run_case modulator_wells_vbn_above pass --says "well_flag = 1" -- figures log_vbn_above.txt
run_case modulator_wells_vbp_above pass --says "well_flag = 1" -- figures log_vbp_above.txt
run_case modulator_wells_vbp_below pass --says "well_flag = 1" -- figures log_vbp_below.txt

# figure of merit against its hand formula from the printed SNDR
fom_by_hand() {
    local out sndr fom
    out=$(python3 model/spectrum.py --bits "$modulator_tmp/streams/good.txt" --bin 11 --points 8192 \
          --power-uw 40.02) || return 1
    sndr=$(echo "$out" | awk '$1 == "sndr_db" { print $3 }')
    fom=$(echo "$out" | awk '$1 == "fom_fj" { print $3 }')
    awk -v s="$sndr" -v f="$fom" 'BEGIN {
        hand = 40.02e-6 / (2 ^ ((s - 1.76) / 6.02) * 40e3) * 1e15
        d = f - hand; if (d < 0) d = -d
        printf "fom_fj %s against %.4f by hand\n", f, hand
        exit !(s != "" && f != "" && d < 1e-3 * hand)
    }'
}
run_case modulator_fom_by_hand pass --says "by hand" -- fom_by_hand
run_case modulator_fom_reference pass --says "fom_fj = 94.50" -- \
    python3 -c "import sys; sys.path.insert(0, 'model'); from synthesis import walden_fom; \
print(f'fom_fj = {walden_fom(40.02e-6, (82.2474 - 1.76) / 6.02, 20e3) * 1e15:.2f}')"
run_case modulator_fom_power_zero fail --says "--power-uw must be positive" -- \
    python3 model/spectrum.py --bits "$modulator_tmp/streams/good.txt" --bin 11 --points 8192 --power-uw 0
