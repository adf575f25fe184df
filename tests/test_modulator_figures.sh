# ------------------------------------------------------------------------------
# test_modulator_figures.sh : shaped source, recovery, level table and forms
# ------------------------------------------------------------------------------

figures_tmp=$TEST_TMP/modulator_figures
rm -rf "$figures_tmp"
mkdir -p "$figures_tmp"

# ------------------------------------------------------------------------------
# Shaped source fitted to a density table
# ------------------------------------------------------------------------------

# W + K / f^0.87 with W = 6e-15 V^2/Hz and K = 1.2e-11, times a bump in dB
# centred on 1 kHz, 0.15 decade wide; 20 Hz to 20 kHz, 100 rows a decade
density_table() {  # file bump_db
    awk -v bump="$2" 'BEGIN {
        for (i = 0; i <= 300; i++) {
            f = 20 * 10 ^ (i / 100)
            p = (6e-15 + 1.2e-11 / f ^ 0.87) * 10 ^ (bump * exp(-((log(f / 1000) / log(10)) / 0.15) ^ 2) / 10)
            printf "%.10e %.10e\n", f, sqrt(p)
        }
    }' >"$figures_tmp/$1"
}
shape() {  # table [include]
    tclsh benches/modulator/shape.tcl "$figures_tmp/$1" ${2:+"$figures_tmp/$2"}
}
density_table density_exact.txt 0
density_table density_inside.txt 1.23
density_table density_outside.txt 1.24
awk 'NR == 100 { print $1; next } { print }' "$figures_tmp/density_exact.txt" >"$figures_tmp/density_garbled.txt"
awk 'NR == 100 { print 5000, $2; next } { print }' "$figures_tmp/density_exact.txt" >"$figures_tmp/density_falling.txt"
awk '{ printf "%.10e %.10e\n", $1, 1e-8 * sqrt($1) }' "$figures_tmp/density_exact.txt" >"$figures_tmp/density_rising.txt"
awk 'NR <= 200' "$figures_tmp/density_exact.txt" >"$figures_tmp/density_short_band.txt"

# Hand figures: NA = sqrt(W / 2T) = 109.545 uV, NAMP = sqrt(K (2 pi T)^0.87 / 2T)
# = 14.6358 uV, and the band integral sqrt(W 19980 + K (20k^0.13 - 20^0.13) / 0.13)
# = 17.834 uV
run_case shape_exact_white pass --says "source_sigma_uv = 109.545" -- shape density_exact.txt
run_case shape_exact_flicker pass --says "source_flicker_uv = 14.6358" -- shape density_exact.txt
run_case shape_exact_exponent pass --says "flicker_exponent = 0.87" -- shape density_exact.txt
run_case shape_exact_integral pass --says "fit_uv = 17.835" -- shape density_exact.txt
run_case shape_include_written pass --says "noise_exponent = 0.87" -- \
    bash -c "tclsh benches/modulator/shape.tcl $figures_tmp/density_exact.txt $figures_tmp/shape.inc >/dev/null && cat $figures_tmp/shape.inc"

# a bump at 1 kHz that the fit misses by just under and just over 1 dB
run_case shape_error_just_inside pass --says "fit_error_1k_db = -0.997" -- shape density_inside.txt
run_case shape_error_just_outside fail --says "more than 1.0 dB" -- shape density_outside.txt

# tables the fit refuses
run_case shape_no_table fail --says "cannot read" -- shape none.txt
run_case shape_garbled_row fail --says "line 100: unparsed line" -- shape density_garbled.txt
run_case shape_falling_frequency fail --says "does not rise" -- shape density_falling.txt
run_case shape_no_flicker fail --says "gives a white and a 1/f part" -- shape density_rising.txt
run_case shape_short_band fail --says "not the band" -- shape density_short_band.txt

# ------------------------------------------------------------------------------
# Recovery after the overload
# ------------------------------------------------------------------------------

# 4096 clocks, overload from clock 1024 for 2000 clocks. The bits alternate
# about an input of 0.01 sin, x1 is 0.5 sin with a peak of PEAK at clock
# PEAK_CLOCK, 1.5 through the overload and for X1_EXTRA clocks after it, and
# the bits stay high for BITS_EXTRA clocks after it. With 80 such clocks the
# last one that differs from the alternation is clock 3102, so the last
# window of 32 clocks that holds it ends 110 clocks after the overload.
states() {  # file x1_extra bits_extra [peak peak_clock after]
    awk -v x1_extra="$2" -v bits_extra="$3" -v peak="${4:-0.5}" -v peak_clock="${5:-0}" -v after="${6:-0.5}" 'BEGIN {
        for (k = 0; k < 4096; k++) {
            u = 0.01 * sin(2 * 3.14159265 * k / 745)
            b = (k % 2) ? 1 : -1
            x = 0.5 * sin(2 * 3.14159265 * k / 97)
            if (k >= 3024) x = after * sin(2 * 3.14159265 * k / 97)
            if (k == peak_clock) x = peak
            if (k >= 1024 && k < 3024 + x1_extra) x = 1.5
            if (k >= 1024 && k < 3024) { u = 1; b = 1 }
            if (k >= 3024 && k < 3024 + bits_extra) b = 1
            printf "%.6e %d %.6e %.6e\n", k * 250e-9, b, x, u
        }
    }' >"$figures_tmp/$1"
}
recovery() {  # file
    tclsh benches/modulator/recovery.tcl "$figures_tmp/$1" 1024 2000
}
states states_clean.txt 0 0
states states_100.txt 100 0
states states_101.txt 101 0
states states_bits.txt 0 80
states states_peak_early.txt 0 0 0.9 200 0.85
states states_peak_late.txt 0 0 0.9 1000 0.85
awk 'NR == 50 { print $1, $2, $3; next } { print }' "$figures_tmp/states_clean.txt" >"$figures_tmp/states_garbled.txt"
awk 'NR == 60 { print $1, 0.5, $3, $4; next } { print }' "$figures_tmp/states_clean.txt" >"$figures_tmp/states_not_a_bit.txt"
awk 'NR <= 3100' "$figures_tmp/states_clean.txt" >"$figures_tmp/states_short.txt"

run_case recovery_clean pass --says "recovery_clocks = 31" -- recovery states_clean.txt
run_case recovery_x1_at_limit pass --says "x1_recovery_clocks = 100" -- recovery states_100.txt
run_case recovery_x1_past_limit fail --says "not recovered within 100 clocks" -- recovery states_101.txt
run_case recovery_density_late fail --says "density_recovery_clocks = 110" -- recovery states_bits.txt

# the reference peak of x1 is the greatest before the overload, early or late
run_case recovery_reference_peak_early pass --says "x1_reference_peak = 0.9000" -- recovery states_peak_early.txt
run_case recovery_reference_peak_late pass --says "x1_reference_peak = 0.9000" -- recovery states_peak_late.txt

run_case recovery_no_states fail --says "cannot read" -- recovery none.txt
run_case recovery_garbled_row fail --says "line 50: unparsed line" -- recovery states_garbled.txt
run_case recovery_not_a_bit fail --says "0.5 is not a bit" -- recovery states_not_a_bit.txt
run_case recovery_record_short fail --says "fewer than the" -- recovery states_short.txt
run_case recovery_overload_garbled fail --says "whole clocks" -- \
    tclsh benches/modulator/recovery.tcl "$figures_tmp/states_clean.txt" 1024 2k

# ------------------------------------------------------------------------------
# SNDR against level from run folders
# ------------------------------------------------------------------------------

level_run() {  # folder level sndr model [x1]
    mkdir -p "$figures_tmp/levels/$1"
    printf 'level_dbfs = %s\nsndr_db = %s\nx1_peak = %s\nx2_peak = 0.2\nx3_peak = 0.25\n' \
        "$2" "$3" "${5:-0.3}" >"$figures_tmp/levels/$1/command.log"
    printf 'model_mean_db = %s\n' "$4" >"$figures_tmp/levels/$1/compare.txt"
}
levels() {  # folders...
    local folder folders=()
    for folder in "$@"; do
        folders+=("$figures_tmp/levels/$folder")
    done
    tclsh benches/modulator/levels.tcl "$figures_tmp/levels.txt" "test runs" "${folders[@]}"
}
level_run m60 -60 25 25.5
level_run m40 -40 44 45
level_run m20 -20 66 65
level_run m6 -6 80 80.5
level_run m3 -3 82 82.4
level_run z0 0 76.01 77
level_run z0_drop 0 75.99 77
level_run m1_peak -1 84 83
level_run m30_peak -30 90 83
level_run garbled -10 7O 70
level_run m60_twice -60 26 26

# dynamic range: the mean of SNDR - level at -20 dBFS and below, (85 + 84 + 86) / 3
run_case levels_dynamic_range pass --says "dynamic_range_db = 85.000" -- levels m60 m40 m20 m6 m3 z0
run_case levels_peak pass --says "peak_sndr_db = 82.000" -- levels m60 m40 m20 m6 m3 z0
run_case levels_table_sorted pass --says "-60.00 25.000 25.500" -- bash -c "tclsh benches/modulator/levels.tcl \
    $figures_tmp/levels.txt 'test runs' $figures_tmp/levels/z0 $figures_tmp/levels/m20 $figures_tmp/levels/m60 \
    $figures_tmp/levels/m40 >/dev/null && sed -n 6p $figures_tmp/levels.txt"

# the greatest SNDR wherever it stands in the sweep
run_case levels_peak_high_level pass --says "peak_level_dbfs = -1.00" -- levels m60 m40 m20 m6 m1_peak z0
run_case levels_peak_low_level pass --says "peak_level_dbfs = -30.00" -- levels m60 m40 m30_peak m20 m6 z0

# overload: more than 6 dB below the peak of 82 dB, just either side
run_case levels_overload_inside pass --says "overload_level = none up to 0.00 dBFS" -- levels m60 m40 m20 m6 m3 z0
run_case levels_overload_past pass --says "overload_dbfs = 0.00" -- levels m60 m40 m20 m6 m3 z0_drop

run_case levels_no_folder fail --says "no run folder" -- levels m60 m40 nowhere
run_case levels_garbled_figure fail --says "sndr_db is not a number" -- levels m60 m40 garbled
run_case levels_twice fail --says "two runs at -60" -- levels m60 m40 m60_twice
run_case levels_no_range fail --says "no dynamic range" -- levels m20 m6 z0
run_case levels_no_compare fail --says "cannot read" -- \
    bash -c "rm -f $figures_tmp/levels/m3/compare.txt; tclsh benches/modulator/levels.tcl $figures_tmp/levels.txt 'test runs' \
             $figures_tmp/levels/m60 $figures_tmp/levels/m40 $figures_tmp/levels/m3"

# ------------------------------------------------------------------------------
# Full form against short form above 732 Hz
# ------------------------------------------------------------------------------

# Sources with an exponent of 1: W = 2e-14 V^2/Hz and K = 3e-11 V^2, so that
# NA = sqrt(W / 2T) and NAMP = sqrt(pi K). The short form carries the band's
# integral evenly, W + K ln(1000) / 19980 = 3.0372e-14, and the full form
# above 732 Hz W + K ln(20000 / 732) / 19268 = 2.5150e-14, so the expected
# offset is 10 log10(3.0372 / 2.5150) = 0.819 dB. Scatters of 0.295 and 0.094
# give a tolerance of 10 log10(1 + 3 sqrt(0.295^2 + 0.094^2)) = 2.853 dB.
form_run() {  # folder form noise_above_dbfs [sigma]
    local folder=$figures_tmp/forms/$1
    mkdir -p "$folder"
    printf 'noise_above_dbfs = %s\nnoise_above_sigma = %s\n' "$3" "${4:-0.295}" >"$folder/command.log"
    if [ "$2" = short ]; then
        printf '.param noise_sigma = 1\n.param noise_density = 3.0372e-14\n' >"$folder/run.inc"
    else
        awk 'BEGIN { printf ".param noise_sigma = %.8g\n.param noise_flicker = %.8g\n.param noise_exponent = 1.00\n", \
            sqrt(2e-14 / 5e-7), sqrt(3.141592653589793 * 3e-11) }' >"$folder/run.inc"
        printf '.param noise_density = 2.6e-14\n' >>"$folder/run.inc"
    fi
}
forms() {  # short full
    tclsh benches/modulator/forms.tcl "$figures_tmp/forms/$1" "$figures_tmp/forms/$2"
}
form_run short short -90.000
form_run full full -90.819 0.094
form_run full_inside_high full -93.670 0.094
form_run full_inside_low full -87.969 0.094
form_run full_past_high full -93.675 0.094
form_run full_past_low full -87.963 0.094
form_run full_garbled full -90.8dB 0.094
form_run shaped_as_short full -90.000
run_case forms_expected_offset pass --says "expected_offset_db = 0.819" -- forms short full
run_case forms_tolerance pass --says "offset_tolerance_db = 2.853" -- forms short full
run_case forms_agree pass --says "the forms agree" -- forms short full
run_case forms_just_inside_above pass --says "the forms agree" -- forms short full_inside_high
run_case forms_just_inside_below pass --says "the forms agree" -- forms short full_inside_low
run_case forms_past_above fail --says "beyond 2.853 dB" -- forms short full_past_high
run_case forms_past_below fail --says "beyond 2.853 dB" -- forms short full_past_low
run_case forms_garbled fail --says "noise_above_dbfs is not a number" -- forms short full_garbled
run_case forms_short_shaped fail --says "holds a shaped source" -- forms shaped_as_short full
run_case forms_no_folder fail --says "cannot read" -- forms short nowhere

# ------------------------------------------------------------------------------
# Density check of the trnoise source, refused inputs
# ------------------------------------------------------------------------------

mkdir -p "$figures_tmp/source_check"
printf '0 1 0\n2.5e-7 2 0\n' >"$figures_tmp/source_check/record0.txt"
run_case source_check_no_records fail --says "error:" -- python3 benches/modulator/source_check.py "$figures_tmp/none"
run_case source_check_garbled fail --says "is short or garbled" -- python3 benches/modulator/source_check.py "$figures_tmp/source_check"
