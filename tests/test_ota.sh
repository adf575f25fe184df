# ------------------------------------------------------------------------------
# test_ota.sh : OTA schematic, sweep run and its readers
# ------------------------------------------------------------------------------

ota_cases=tests/cases/ota
ota_count="tclsh benches/ota_sweep/instances.tcl"
ota_scale="tclsh benches/ota_sweep/scale.tcl"
ota_figures="tclsh benches/ota_sweep/figures.tcl"
ota_pick="tclsh benches/ota_sweep/pick.tcl"
ota_tmp=$TEST_TMP/ota
mkdir -p "$ota_tmp"

# ------------------------------------------------------------------------------
# Transistor count against the cap, with the 24 DAC drivers
# ------------------------------------------------------------------------------

run_case ota_count_schematic pass --says "within the cap of 90" -- $ota_count build/blocks/ota.spice ota 24 90
run_case ota_count_good pass --says "top_transistors = 5" -- $ota_count $ota_cases/hier_good.spice top
run_case ota_count_continued pass --says "top_transistors = 5" -- $ota_count $ota_cases/hier_continued.spice top
run_case ota_count_at_cap pass --says "8 transistors within the cap of 8" -- $ota_count $ota_cases/hier_good.spice top 3 8
run_case ota_count_past_cap fail --says "make 8, above the cap of 7" -- $ota_count $ota_cases/hier_good.spice top 3 7
run_case ota_count_missing_cell fail --says "absent, which is not defined" -- $ota_count $ota_cases/hier_missing.spice top
run_case ota_count_loop fail --says "instantiates itself" -- $ota_count $ota_cases/hier_loop.spice top
run_case ota_count_subckt_m fail --says "which ngspice can drop" -- $ota_count $ota_cases/hier_sub_m.spice top
run_case ota_count_kit_m fail --says "multiplier on a kit device" -- $ota_count $ota_cases/hier_kit_m.spice top
run_case ota_count_unknown_device fail --says "unexpected kit device" -- $ota_count $ota_cases/hier_diode.spice top
run_case ota_count_no_ends fail --says "has no .ends" -- $ota_count $ota_cases/hier_no_ends.spice top
run_case ota_count_no_top fail --says "no subcircuit absent" -- $ota_count $ota_cases/hier_good.spice absent
run_case ota_count_bad_cap fail --says "CAP must be a whole number" -- $ota_count $ota_cases/hier_good.spice top 3 nine
run_case ota_count_no_file fail --says "cannot read" -- $ota_count $ota_cases/none.spice top

# ------------------------------------------------------------------------------
# Width scaling of pair copies
# ------------------------------------------------------------------------------

run_case ota_scale_good pass --says "scaled 2 devices of pair_b by 0.25" -- \
    $ota_scale $ota_cases/netlist_good.spice "$ota_tmp/scaled.spice" 0.25 pair_a pair_b
scaled_widths() {
    $ota_scale $ota_cases/netlist_good.spice "$ota_tmp/widths.spice" 0.5 pair_a || return 1
    grep -E '^x' "$ota_tmp/widths.spice" | awk '{print $1, $(NF-1)}' | tr '\n' ' '
}
run_case ota_scale_dummy_kept pass --says "xa_1 w=12 xb_1 w=12 xdummy_1 w=24.0 xa_1 w=80.0" -- scaled_widths
run_case ota_scale_no_width fail --says "no width" -- \
    $ota_scale $ota_cases/netlist_no_width.spice "$ota_tmp/x.spice" 0.5 pair_b
run_case ota_scale_twice fail --says "defined twice" -- \
    $ota_scale $ota_cases/netlist_twice.spice "$ota_tmp/x.spice" 0.5 pair_b
run_case ota_scale_missing_subckt fail --says "no subcircuit pair_c" -- \
    $ota_scale $ota_cases/netlist_good.spice "$ota_tmp/x.spice" 0.5 pair_c
run_case ota_scale_no_device fail --says "holds no device a or b" -- \
    $ota_scale $ota_cases/netlist_good.spice "$ota_tmp/x.spice" 0.5 top
run_case ota_scale_zero_factor fail --says "positive number" -- \
    $ota_scale $ota_cases/netlist_good.spice "$ota_tmp/x.spice" 0 pair_a
run_case ota_scale_no_file fail --says "cannot read" -- \
    $ota_scale $ota_cases/none.spice "$ota_tmp/x.spice" 0.5 pair_a

# ------------------------------------------------------------------------------
# Readers of signoff sim and of figure files
# ------------------------------------------------------------------------------

run_case ota_figures_good pass --says "52.215 78.203" -- $ota_figures $ota_cases/sim_good.txt ota_ac tt gain_db pm_deg
run_case ota_figures_order pass --says "78.203 52.215" -- $ota_figures $ota_cases/sim_good.txt ota_ac tt pm_deg gain_db
run_case ota_figures_two_lines fail --says "found 2" -- $ota_figures $ota_cases/sim_two_lines.txt ota_ac tt gain_db
run_case ota_figures_other_corner fail --says "found 0" -- $ota_figures $ota_cases/sim_good.txt ota_ac ss gain_db
run_case ota_figures_garbled fail --says "not a figure" -- $ota_figures $ota_cases/sim_garbled.txt ota_ac tt gain_db
run_case ota_figures_not_number fail --says "not a number" -- $ota_figures $ota_cases/sim_not_number.txt ota_ac tt gain_db
run_case ota_figures_error fail --says "not a figure" -- $ota_figures $ota_cases/sim_error.txt ota_ac tt gain_db
run_case ota_figures_missing fail --says "no figure unity_mhz" -- $ota_figures $ota_cases/sim_good.txt ota_ac tt unity_mhz
run_case ota_figures_no_file fail --says "cannot read" -- $ota_figures $ota_cases/none.txt ota_ac tt gain_db
run_case ota_pick_good pass --says "6.08 52.2" -- $ota_pick $ota_cases/picks_good.txt gbw_mhz gain_db
run_case ota_pick_missing fail --says "missing figure pm_deg" -- $ota_pick $ota_cases/picks_good.txt pm_deg
run_case ota_pick_garbled fail --says "is not a figure" -- $ota_pick $ota_cases/picks_garbled.txt gain_db

# ------------------------------------------------------------------------------
# Sweep and quarter-W run at tt
# ------------------------------------------------------------------------------

# The quarter-W copy must fail both rows that its fault entries name
ota_quarter() {
    bash benches/ota_sweep/run.sh "$ota_tmp/sweep" || return 1
    awk '$1 == "quarter_w" && $2 < 45 && $3 < 4 { found = 1 } END { exit !found }' "$ota_tmp/sweep/quarter.txt"
}
run_case ota_sweep_quarter_w pass --says "quarter_w" -- ota_quarter

# ------------------------------------------------------------------------------
# Layout generator and the layout
# ------------------------------------------------------------------------------

ota_layout() {  # schematic out_dir
    rm -rf "$2"
    OTA_SCHEMATIC=$1 TILE_DIR=build/tilers LEAF_DIR=build/leaves BLOCK_DIR=$2 magic_batch blocks/ota/ota.tcl
}

ota_layout_cases=tests/cases/ota_layout
run_case ota_layout_good pass --says "19 instances" -- ota_layout blocks/ota/ota.spice "$ota_tmp/layout_good"
run_case ota_layout_extra_instance fail --says "xextra of the schematic has no place" -- \
    ota_layout $ota_layout_cases/extra_instance.spice "$ota_tmp/layout_extra"
run_case ota_layout_missing_c1 fail --says "floorplan instance xc1 is not in the schematic" -- \
    ota_layout $ota_layout_cases/missing_c1.spice "$ota_tmp/layout_missing_c1"
run_case ota_layout_short_ref fail --says "ota_ref has 7 ports, the schematic gives 6 nets" -- \
    ota_layout $ota_layout_cases/short_ref.spice "$ota_tmp/layout_short_ref"
run_case ota_layout_device_in_top fail --says "which is no subcircuit instance" -- \
    ota_layout $ota_layout_cases/device_in_top.spice "$ota_tmp/layout_device"
run_case ota_layout_no_top fail --says "no subcircuit ota in" -- \
    ota_layout $ota_layout_cases/no_top.spice "$ota_tmp/layout_no_top"
run_case ota_layout_no_file fail --says "cannot read" -- \
    ota_layout $ota_layout_cases/none.spice "$ota_tmp/layout_no_file"
run_case ota_layout_no_schematic_set fail --says "OTA_SCHEMATIC is not set" -- \
    ota_layout "" "$ota_tmp/layout_unset"

# the input pairs share one centroid over the whole block
run_case ota_layout_centroid_inputs pass --says "PASS centroid: ota" -- \
    centroid ota build/blocks:build/tilers:build/leaves "inp inn" "$ota_tmp/centroid"

# extracted transistor count against the cap, with the 24 DAC drivers
ota_count_extracted() {
    signoff extract signoff/integrator.toml ota || return 2
    $ota_count build/extracted/ota.spice ota 24 90
}
run_case ota_count_extracted pass --says "77 transistors within the cap of 90" -- ota_count_extracted
run_case integrator_count_schematic pass --says "integrator_resistors = 32" -- \
    $ota_count build/blocks/integrator.spice integrator 0 90
