# ------------------------------------------------------------------------------
# test_passives.sh : segment, tile and driver run, header and checks
# ------------------------------------------------------------------------------

passives_cases=tests/cases/passives
passives_run="bash benches/passives/run.sh"
passives_check="tclsh benches/passives/check.tcl"
passives_header="tclsh benches/passives/header.tcl"
passives_library=${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice
passives_extract_stub=$ROOT/$passives_cases/stubs/extract
passives_ngspice_stub=$ROOT/$passives_cases/stubs/simulate

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

run_case passives_run_real pass --says "passives: figures in" -- \
    $passives_run --no-checks "$TEST_TMP/passives_real"
for check in tap_hand_vs_target tap_sim_vs_hand sense_hand_vs_target sense_sim_vs_hand \
             tile_sim_vs_hand pmos_well_vrefp_share nmos_share pmos_well_vdd_vs_plan; do
    run_case "passives_real_$check" pass --says "passives: all checks pass" -- \
        $passives_check "$TEST_TMP/passives_real/figures.txt" $check
done
run_case passives_check_unknown_name fail --says "unknown check" -- \
    $passives_check "$TEST_TMP/passives_real/figures.txt" unknown_check
run_case passives_run_no_outdir fail --says "usage" -- \
    $passives_run
run_case passives_run_no_pdk fail --says "model library not found" -- \
    env PDK_ROOT="$TEST_TMP/passives_no_pdk" $passives_run "$TEST_TMP/passives_no_pdk"
run_case passives_run_extract_fails fail --says "signoff extract failed" -- \
    env PATH="$passives_extract_stub:$PATH" PASSIVES_STUB=fail \
    $passives_run "$TEST_TMP/passives_extract_fails"
run_case passives_run_missing_netlist fail --says "missing netlist $TEST_TMP/passives_missing_netlist/extracted/pfet_short.spice" -- \
    env PATH="$passives_extract_stub:$PATH" PASSIVES_STUB=partial \
    $passives_run "$TEST_TMP/passives_missing_netlist"
run_case passives_run_garbled_netlist fail --says "no subcircuit pfet_short" -- \
    env PATH="$passives_extract_stub:$PATH" PASSIVES_STUB=garbled \
    $passives_run "$TEST_TMP/passives_garbled_netlist"
run_case passives_run_ngspice_exit fail --says "ngspice exited 3" -- \
    env PATH="$passives_ngspice_stub:$PATH" PASSIVES_STUB=exit \
    $passives_run "$TEST_TMP/passives_ngspice_exit"
run_case passives_run_ngspice_error fail --says "ngspice reported errors" -- \
    env PATH="$passives_ngspice_stub:$PATH" PASSIVES_STUB=error \
    $passives_run "$TEST_TMP/passives_ngspice_error"
run_case passives_run_missing_figure fail --says "missing figure tap_sim_kohm_tt" -- \
    env PATH="$passives_ngspice_stub:$PATH" PASSIVES_STUB=silent \
    $passives_run "$TEST_TMP/passives_missing_figure"
run_case passives_run_garbled_figure fail --says "tap_sim_kohm_tt is not a number: 294.6.1" -- \
    env PATH="$passives_ngspice_stub:$PATH" PASSIVES_STUB=garbled \
    $passives_run "$TEST_TMP/passives_garbled_figure"

# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

run_case passives_header_low pass --says "rescap/res_low__cap_low__lin.spice" -- \
    $passives_header "$passives_library" ss low low
run_case passives_header_high pass --says "continuous/parameters_cap_high.spice" -- \
    $passives_header "$passives_library" ff high high
run_case passives_header_nominal pass --says "continuous/parameters_res_nom.spice" -- \
    $passives_header "$passives_library" tt nom nom
run_case passives_header_mixed fail --says "res low with cap high has no rescap file" -- \
    $passives_header "$passives_library" ss low high
run_case passives_header_unknown_process fail --says "unknown process sf" -- \
    $passives_header "$passives_library" sf low low
run_case passives_header_missing_library fail --says "model library not found" -- \
    $passives_header $passives_cases/kit/none.lib.spice tt nom nom
run_case passives_header_missing_section fail --says "no section .lib ss" -- \
    $passives_header $passives_cases/kit/no_ss.lib.spice ss nom nom
run_case passives_header_unexpected_line fail --says "unexpected line in .lib tt: .option" -- \
    $passives_header $passives_cases/kit/option.lib.spice tt nom nom
run_case passives_header_missing_swap fail --says "no include of parameters_cap_nom.spice" -- \
    $passives_header $passives_cases/kit/no_cap.lib.spice tt nom nom
run_case passives_header_missing_include fail --says "included file not found" -- \
    $passives_header $passives_cases/kit/missing_file.lib.spice tt nom nom

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

run_case passives_check_good pass --says "passives: all checks pass" -- \
    $passives_check $passives_cases/good.txt
run_case passives_check_cap1_tiles pass --says "cap1_tiles_pf_tt = 15" -- \
    $passives_check $passives_cases/good.txt

# Tap segment, hand figure against 294.6 kOhm and simulation against the hand figure
run_case passives_check_tap_target_plus_at pass -- \
    $passives_check $passives_cases/tap_target_plus_at.txt
run_case passives_check_tap_target_plus_past fail --says "checks failed: tap_hand_vs_target" -- \
    $passives_check $passives_cases/tap_target_plus_past.txt
run_case passives_check_tap_target_minus_at pass -- \
    $passives_check $passives_cases/tap_target_minus_at.txt
run_case passives_check_tap_target_minus_past fail --says "checks failed: tap_hand_vs_target" -- \
    $passives_check $passives_cases/tap_target_minus_past.txt
run_case passives_check_tap_sim_plus_at pass -- \
    $passives_check $passives_cases/tap_sim_plus_at.txt
run_case passives_check_tap_sim_plus_past fail --says "checks failed: tap_sim_vs_hand" -- \
    $passives_check $passives_cases/tap_sim_plus_past.txt
run_case passives_check_tap_sim_minus_at pass -- \
    $passives_check $passives_cases/tap_sim_minus_at.txt
run_case passives_check_tap_sim_minus_past fail --says "checks failed: tap_sim_vs_hand" -- \
    $passives_check $passives_cases/tap_sim_minus_past.txt

# Sense segment, hand figure against 250 kOhm and simulation against the hand figure
run_case passives_check_sense_target_plus_at pass -- \
    $passives_check $passives_cases/sense_target_plus_at.txt
run_case passives_check_sense_target_plus_past fail --says "checks failed: sense_hand_vs_target" -- \
    $passives_check $passives_cases/sense_target_plus_past.txt
run_case passives_check_sense_target_minus_at pass -- \
    $passives_check $passives_cases/sense_target_minus_at.txt
run_case passives_check_sense_target_minus_past fail --says "checks failed: sense_hand_vs_target" -- \
    $passives_check $passives_cases/sense_target_minus_past.txt
run_case passives_check_sense_sim_plus_at pass -- \
    $passives_check $passives_cases/sense_sim_plus_at.txt
run_case passives_check_sense_sim_plus_past fail --says "checks failed: sense_sim_vs_hand" -- \
    $passives_check $passives_cases/sense_sim_plus_past.txt
run_case passives_check_sense_sim_minus_at pass -- \
    $passives_check $passives_cases/sense_sim_minus_at.txt
run_case passives_check_sense_sim_minus_past fail --says "checks failed: sense_sim_vs_hand" -- \
    $passives_check $passives_cases/sense_sim_minus_past.txt

# Tile simulation against the kit model
run_case passives_check_tile_plus_at pass -- \
    $passives_check $passives_cases/tile_plus_at.txt
run_case passives_check_tile_plus_past fail --says "checks failed: tile_sim_vs_hand" -- \
    $passives_check $passives_cases/tile_plus_past.txt
run_case passives_check_tile_minus_at pass -- \
    $passives_check $passives_cases/tile_minus_at.txt
run_case passives_check_tile_minus_past fail --says "checks failed: tile_sim_vs_hand" -- \
    $passives_check $passives_cases/tile_minus_past.txt

# Drivers against 1 % of a 250 kOhm tap
run_case passives_check_pmos_share_at pass --says "pmos_share_pct_well_vrefp = 1" -- \
    $passives_check $passives_cases/pmos_share_at.txt
run_case passives_check_pmos_share_past fail --says "checks failed: pmos_well_vrefp_share" -- \
    $passives_check $passives_cases/pmos_share_past.txt
run_case passives_check_nmos_share_at pass --says "nmos_share_pct = 1" -- \
    $passives_check $passives_cases/nmos_share_at.txt
run_case passives_check_nmos_share_past fail --says "checks failed: nmos_share" -- \
    $passives_check $passives_cases/nmos_share_past.txt
run_case passives_check_pmos_vdd_share_unchecked pass --says "pmos_share_pct_well_vdd = 1.25" -- \
    $passives_check $passives_cases/good.txt

# PMOS with its n-well on vdd against the plan's 50 kOhm um
run_case passives_check_plan_plus_at pass -- \
    $passives_check $passives_cases/plan_plus_at.txt
run_case passives_check_plan_plus_past fail --says "checks failed: pmos_well_vdd_vs_plan" -- \
    $passives_check $passives_cases/plan_plus_past.txt
run_case passives_check_plan_minus_at pass -- \
    $passives_check $passives_cases/plan_minus_at.txt
run_case passives_check_plan_minus_past fail --says "checks failed: pmos_well_vdd_vs_plan" -- \
    $passives_check $passives_cases/plan_minus_past.txt

# Corners other than tt are printed, not checked
run_case passives_check_corner_printed pass --says "tap_sim_vs_hand_pct_ss_rchigh = 20" -- \
    $passives_check $passives_cases/corner_off.txt

# Broken figure files
run_case passives_check_missing_figure fail --says "missing figure nmos_ron_ohm" -- \
    $passives_check $passives_cases/missing_figure.txt
run_case passives_check_text_value fail --says "nmos_ron_ohm is not a number: 8o6" -- \
    $passives_check $passives_cases/text_value.txt
run_case passives_check_nan_value fail --says "tile_sim_ff_tt is not a number" -- \
    $passives_check $passives_cases/nan_value.txt
run_case passives_check_infinite_value fail --says "tap_sim_kohm_ss_rclow is not a number" -- \
    $passives_check $passives_cases/infinite_value.txt
run_case passives_check_unparsed_line fail --says "is not a figure: nmos_ron_ohm: 806" -- \
    $passives_check $passives_cases/unparsed_line.txt
run_case passives_check_duplicated fail --says "duplicated figure tap_sim_kohm_tt" -- \
    $passives_check $passives_cases/duplicated.txt
run_case passives_check_unexpected fail --says "unexpected figure tile_sim_ff_typical" -- \
    $passives_check $passives_cases/unexpected.txt
run_case passives_check_zero_tap fail --says "tap_sim_kohm_ss_rclow must be positive" -- \
    $passives_check $passives_cases/zero_tap.txt
run_case passives_check_negative_sub fail --says "tile_bot_sub_ff_tt is negative" -- \
    $passives_check $passives_cases/negative_sub.txt
run_case passives_check_empty fail --says "no figures" -- \
    $passives_check $passives_cases/empty.txt
run_case passives_check_missing_file fail --says "missing figures file" -- \
    $passives_check $passives_cases/none.txt
run_case passives_check_no_file_given fail --says "usage" -- \
    $passives_check

# ------------------------------------------------------------------------------
# Leaf sizes read from the leaf schematics
# ------------------------------------------------------------------------------

run_case passives_hand_project_leaves pass --says "pmos_plan_ohm_well_vdd" -- \
    tclsh benches/passives/hand.tcl
run_case passives_hand_two_devices fail --says "holds 2 devices, one expected" -- \
    env PASSIVES_LEAVES=$passives_cases/leaves_two_devices tclsh benches/passives/hand.tcl
run_case passives_hand_missing_leaf fail --says "cannot read the leaf schematic" -- \
    env PASSIVES_LEAVES=$passives_cases/leaves_no_pfet tclsh benches/passives/hand.tcl
run_case passives_hand_other_width fail --says "differs from the tap's 0.69" -- \
    env PASSIVES_LEAVES=$passives_cases/leaves_other_width tclsh benches/passives/hand.tcl
