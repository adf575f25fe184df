# ------------------------------------------------------------------------------
# test_lvt_study.sh : low-threshold device study run and reader
# ------------------------------------------------------------------------------

lvt_tmp=$TEST_TMP/lvt_study
lvt_script="tclsh benches/devices/lvt.tcl"
lvt_crossings="tt_27c_1v2 ss_m40c_1v14 ss_m40c_1v26 ff_85c_1v14 ff_85c_1v26 tt_m40c_1v2 tt_85c_1v2"

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

# One good tt_27c_1v2 log, copied to every crossing
lvt_good_log() {
    cat <<'LOG'
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vdd_v = 1.200000e+00
vtrip = 6.581689e-01
nfet_w_um = 1.000000e+01
nfet_l_um = 1.000000e+00
nfet_id_per_um = 4.736930e-06
nfet_gm_id = 9.971477e+00
nfet_flicker_1k = 1.926975e-13
pfet_w_um = 4.000000e+01
pfet_l_um = 5.000000e-01
pfet_id_per_um = 1.184232e-06
pfet_gm_id = 1.085587e+01
pfet_flicker_1k = 9.519714e-14
nfet_junction_per_um = 8.775849e-12
pfet_junction_per_um = 5.231945e-13
nfet_source_junction = 1.208128e-10
pfet_source_junction = 3.817855e-11
pw2dn_forward_area = 7.394940e-13
nfet_weak_vgs1 = 1.000000e-01
nfet_weak_vgs3 = 2.000000e-01
nfet_weak_id1 = 8.693127e-11
nfet_weak_id3 = 1.737053e-09
nfet_weak_gm_id = 2.996994e+01
pfet_weak_vgs1 = 5.000000e-02
pfet_weak_vgs3 = 1.500000e-01
pfet_weak_id1 = 3.339063e-09
pfet_weak_id3 = 4.553539e-08
pfet_weak_gm_id = 2.620044e+01
end = 1
LOG
}

lvt_fixture() {  # folder
    local crossing
    rm -rf "$1"
    for crossing in $lvt_crossings; do
        mkdir -p "$1/$crossing"
        lvt_good_log > "$1/$crossing/ngspice.log"
    done
}

lvt_fixture "$lvt_tmp/good"
lvt_fixture "$lvt_tmp/missing_log"
rm "$lvt_tmp/missing_log/ff_85c_1v26/ngspice.log"
lvt_fixture "$lvt_tmp/garbled"
sed -i 's/^nfet_gm_id = .*/nfet_gm_id = 9.97.1e+00/' "$lvt_tmp/garbled/ss_m40c_1v14/ngspice.log"
lvt_fixture "$lvt_tmp/missing_figure"
sed -i '/^pfet_flicker_1k = /d' "$lvt_tmp/missing_figure/tt_85c_1v2/ngspice.log"
lvt_fixture "$lvt_tmp/unfinished"
sed -i '/^end = 1/d' "$lvt_tmp/unfinished/tt_m40c_1v2/ngspice.log"
lvt_fixture "$lvt_tmp/slope_off"
sed -i 's/^nfet_weak_gm_id = .*/nfet_weak_gm_id = 1.498497e+01/' "$lvt_tmp/slope_off/tt_27c_1v2/ngspice.log"

# ------------------------------------------------------------------------------
# Reader and hand check
# ------------------------------------------------------------------------------

run_case lvt_report_good pass --says "nfet_n_ratio                 = 1.001" -- \
    $lvt_script report "$lvt_tmp/good"
run_case lvt_report_missing_log fail --says "missing log" -- \
    $lvt_script report "$lvt_tmp/missing_log"
run_case lvt_report_garbled fail --says "nfet_gm_id is not a number: 9.97.1e+00" -- \
    $lvt_script report "$lvt_tmp/garbled"
run_case lvt_report_missing_figure fail --says "missing figure pfet_flicker_1k" -- \
    $lvt_script report "$lvt_tmp/missing_figure"
run_case lvt_report_unfinished fail --says "no end line" -- \
    $lvt_script report "$lvt_tmp/unfinished"
run_case lvt_report_slope_off fail --says "differ by more than 10 %" -- \
    $lvt_script report "$lvt_tmp/slope_off"
run_case lvt_report_no_folder fail --says "missing study folder" -- \
    $lvt_script report "$lvt_tmp/none"
run_case lvt_no_mode fail --says "usage" -- \
    $lvt_script "$lvt_tmp/good"

# ------------------------------------------------------------------------------
# Study run
# ------------------------------------------------------------------------------

run_case lvt_run_study pass --says "pfet_n_ratio" -- \
    $lvt_script run "$lvt_tmp/run"
run_case lvt_run_no_pdk fail --says "model library not found" -- \
    env PDK_ROOT="$lvt_tmp/no_pdk" $lvt_script run "$lvt_tmp/run_no_pdk"
