# ------------------------------------------------------------------------------
# test_view.sh : Verilog-A model, view bench and its bounds
# ------------------------------------------------------------------------------

view_tmp=$TEST_TMP/view
rm -rf "$view_tmp"
mkdir -p "$view_tmp"

# ------------------------------------------------------------------------------
# Model and the bench at tt
# ------------------------------------------------------------------------------

run_case view_va_compiles pass -- openvaf views/integrator.va -o "$view_tmp/integrator.osdi"

# the bench through signoff, with the model of [spice] osdi
view_signoff() {
    signoff sim signoff/integrator.toml view --corner tt --out "$view_tmp/tt" || return 1
    cat "$view_tmp/tt/spec/view/tt/command.log"
}
run_case view_bench_tt pass --says "PASS view" -- view_signoff

# The model's own figures at tt against a hand calculation from its
# equations: 208.65 kHz (1 / (2 pi R1 cap1) = 212.3 kHz, less the OTA's
# loading) and 41.31 deg at 2 MHz, set by the zero at gm / cap1 and the pole
# of the output load
view_hand() {
    awk '$1 == "model_fu_khz" { fu = $3 }
         $1 == "model_phase_2mhz_deg" { phase = $3 }
         END {
             print "model_fu_khz " fu ", model_phase_2mhz_deg " phase
             exit !(fu > 207.6 && fu < 209.7 && phase > 41.01 && phase < 41.61)
         }' "$view_tmp/tt/spec/view/tt/command.log"
}
run_case view_model_hand_tt pass --says "model_fu_khz 208" -- view_hand

# ------------------------------------------------------------------------------
# Halved unity-gain frequency and a missing model
# ------------------------------------------------------------------------------

# run.sh alone, on the header and netlist of the signoff run above
view_bench() {  # osdi
    local run=$view_tmp/tt/spec/view/tt
    [ -f "$run/header.spice" ] && [ -f "$run/cells.spice" ] || { echo "no run at tt"; return 2; }
    SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_CORNER=tt \
        SIGNOFF_DIR=$view_tmp/direct VIEW_OSDI=$1 bash benches/view/run.sh
}
view_patched() {
    mkdir -p "$view_tmp/patched/views"
    cp views/integrator.va "$view_tmp/patched/views/" || return 2
    patch -p1 --batch -d "$view_tmp/patched" <tests/faults/view_gbw_halved.patch || return 2
    openvaf "$view_tmp/patched/views/integrator.va" -o "$view_tmp/patched/integrator.osdi" || return 2
    view_bench "$view_tmp/patched/integrator.osdi"
}
run_case view_clean_direct pass --says "PASS view" -- view_bench "$view_tmp/integrator.osdi"
run_case view_gbw_halved fail --says "view_gbw_error_pct above 5" -- view_patched
run_case view_missing_osdi fail --says "no compiled model" -- view_bench "$view_tmp/none.osdi"

# ------------------------------------------------------------------------------
# Bounds of the comparison, just inside and just past each
# ------------------------------------------------------------------------------

# figures as ngspice prints them; the transistor view is 52 dB, 6 MHz, 42 deg
# and 200 kHz, an empty model gbw leaves its line out, and the model fu is
# 208 kHz unless a fourth argument gives it
view_compare() {  # model_gain_db model_gbw_mhz model_phase_deg [model_fu_khz]
    local folder=$view_tmp/compare
    mkdir -p "$folder"
    printf 'gain_db             =  52\ngbw_mhz = 6\n' >"$folder/ota_transistor.log"
    printf 'gain_db             =  %s\n' "$1" >"$folder/ota_model.log"
    [ -z "$2" ] || printf 'gbw_mhz = %s\n' "$2" >>"$folder/ota_model.log"
    printf 'fu_khz = 200\nphase_2mhz_deg = 42\n' >"$folder/integ_transistor.log"
    printf 'fu_khz = %s\nphase_2mhz_deg = %s\n' "${4:-208}" "$3" >"$folder/integ_model.log"
    tclsh benches/view/compare.tcl "$folder/ota_transistor.log" "$folder/ota_model.log" \
        "$folder/integ_transistor.log" "$folder/integ_model.log"
}
run_case view_compare_equal pass --says "view_gain_diff_db = 0" -- view_compare 52 6 42
run_case view_gain_high_inside pass -- view_compare 52.99 6 42
run_case view_gain_high_past fail --says "view_gain_diff_db above 1" -- view_compare 53.01 6 42
run_case view_gain_low_inside pass -- view_compare 51.01 6 42
run_case view_gain_low_past fail --says "view_gain_diff_db above 1" -- view_compare 50.99 6 42
run_case view_gbw_high_inside pass -- view_compare 52 6.294 42
run_case view_gbw_high_past fail --says "view_gbw_error_pct above 5" -- view_compare 52 6.306 42
run_case view_gbw_low_inside pass -- view_compare 52 5.706 42
run_case view_gbw_low_past fail --says "view_gbw_error_pct above 5" -- view_compare 52 5.694 42
run_case view_phase_high_inside pass -- view_compare 52 6 44.99
run_case view_phase_high_past fail --says "view_phase_diff_deg above 3" -- view_compare 52 6 45.01
run_case view_phase_low_inside pass -- view_compare 52 6 39.01
run_case view_phase_low_past fail --says "view_phase_diff_deg above 3" -- view_compare 52 6 38.99
run_case view_fu_high_inside pass -- view_compare 52 6 42 209.98
run_case view_fu_high_past fail --says "view_fu_error_pct above 5" -- view_compare 52 6 42 210.02
run_case view_fu_low_inside pass -- view_compare 52 6 42 190.02
run_case view_fu_low_past fail --says "view_fu_error_pct above 5" -- view_compare 52 6 42 189.98
run_case view_fu_garbled fail --says "no finite number" -- view_compare 52 6 42 2O8
run_case view_compare_no_figure fail --says "holds 0 values of gbw_mhz" -- view_compare 52 "" 42
run_case view_compare_no_log fail --says "cannot read" -- \
    tclsh benches/view/compare.tcl "$view_tmp/none.log" "$view_tmp/none.log" "$view_tmp/none.log" "$view_tmp/none.log"

# ------------------------------------------------------------------------------
# Corner table: the generator and the bench's reader
# ------------------------------------------------------------------------------

# The tt row gives the model's defaults, and ss_rchigh scales them by hand:
# R1 = 49.10 kOhm x 338.78 / 294.6 = 56.4633 kOhm, cap1 = 15.27 pF x 578.1 /
# 512.77 = 17.2155 pF
view_corners() {  # sed script applied to the case first
    sed "$1" tests/cases/view/corners_sim.txt >"$view_tmp/corners_sim.txt" || return 2
    tclsh benches/view/corners.tcl "$view_tmp/corners_sim.txt" "a test" >"$view_tmp/corners.txt" || return 1
    cat "$view_tmp/corners.txt"
    grep -q "^  tt  .*  4\.91000e+04  2\.94600e+05  1\.52700e-11$" "$view_tmp/corners.txt" || return 1
    grep -q "^  ss_rchigh  .*  5\.64633e+04  3\.38780e+05  1\.72155e-11$" "$view_tmp/corners.txt"
}
run_case view_corners_hand pass --says "ss_rchigh     52.395" -- view_corners ""
run_case view_corners_no_tap fail --says "tt: no tap_kohm" -- view_corners "/^view_passives tt:/d"
run_case view_corners_no_typical fail --says "no figures of tt" -- view_corners "/ tt:/d"
run_case view_corners_garbled fail --says "is no figure" -- view_corners "s/tile_ff=512.77/tile_ff=5l2.77/"
run_case view_corners_zero_tile fail --says "is not positive" -- view_corners "s/tile_ff=578.1/tile_ff=0/"
run_case view_corners_no_input fail --says "cannot read" -- tclsh benches/view/corners.tcl "$view_tmp/none.txt"

# the bench's reader, on the header and netlist of the signoff run at tt
view_table() {  # table
    VIEW_CORNERS=$1 view_bench "$view_tmp/integrator.osdi"
}
run_case view_table_no_row fail --says "holds no row for tt" -- view_table tests/cases/view/table_no_tt.txt
run_case view_table_garbled fail --says "cap1_f = 1.527O0e-11 at tt is no number" -- \
    view_table tests/cases/view/table_garbled.txt
run_case view_table_unknown_column fail --says "column r2_ohm is no parameter" -- \
    view_table tests/cases/view/table_unknown_column.txt
run_case view_table_short_row fail --says "a row of other than 9 fields" -- view_table tests/cases/view/table_short_row.txt
run_case view_table_missing fail --says "no corner table" -- view_table "$view_tmp/none.txt"
