# ------------------------------------------------------------------------------
# test_integrator.sh : integrator layout generator and checks on the block
# ------------------------------------------------------------------------------

integrator_cases=tests/cases/integrator_layout
integrator_tmp=$TEST_TMP/integrator
mkdir -p "$integrator_tmp"

# one layout from a schematic into a folder of its own, next to the OTA
integrator_layout() {  # schematic out_dir
    rm -rf "$2"
    mkdir -p "$2"
    cp build/blocks/ota.mag build/blocks/ota.spice "$2/"
    INTEGRATOR_SCHEMATIC=$1 BLOCK_DIR=$2 TILE_DIR=build/tilers LEAF_DIR=build/leaves \
        magic_batch blocks/integrator/integrator.tcl
}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

run_case integrator_layout_good pass --says "15 instances" -- \
    integrator_layout blocks/integrator/integrator.spice "$integrator_tmp/good"
run_case integrator_layout_extra_instance fail --says "xdrv_n7 of the schematic has no place" -- \
    integrator_layout $integrator_cases/extra_instance.spice "$integrator_tmp/extra"
run_case integrator_layout_missing_cap1 fail --says "floorplan instance xcap1 is not in the schematic" -- \
    integrator_layout $integrator_cases/missing_cap1.spice "$integrator_tmp/missing_cap1"
run_case integrator_layout_short_driver fail --says "dac_n has 6 ports, the schematic gives 5 nets" -- \
    integrator_layout $integrator_cases/short_driver.spice "$integrator_tmp/short_driver"
# a second run over the first layout must not keep the first run's instances
integrator_layout_again() {  # out_dir
    integrator_layout blocks/integrator/integrator.spice "$1" || return 1
    INTEGRATOR_SCHEMATIC=blocks/integrator/integrator.spice BLOCK_DIR=$1 TILE_DIR=build/tilers LEAF_DIR=build/leaves \
        magic_batch blocks/integrator/integrator.tcl || return 1
    local uses
    uses=$(grep -c '^use ' "$1/integrator.mag")
    [ "$uses" -eq 15 ] || { echo "$uses instances in the layout after a second run"; return 1; }
    echo "15 instances after a second run"
}
run_case integrator_layout_again pass --says "15 instances after a second run" -- \
    integrator_layout_again "$integrator_tmp/again"
run_case integrator_layout_no_file fail --says "cannot read" -- \
    integrator_layout $integrator_cases/none.spice "$integrator_tmp/no_file"
run_case integrator_layout_unset fail --says "INTEGRATOR_SCHEMATIC is not set" -- \
    integrator_layout "" "$integrator_tmp/unset"

# ------------------------------------------------------------------------------
# Own checks on the block
# ------------------------------------------------------------------------------

run_case integrator_rings pass --says "PASS rings: integrator: 77 devices listed" -- \
    bash checks/rings.sh --dir build/blocks --netlist build/blocks/integrator.spice --gds "$integrator_tmp/gds" integrator
run_case integrator_centroid_r1 pass --says "PASS centroid: integrator" -- \
    centroid integrator build/blocks:build/tilers:build/leaves "inp inn" "$integrator_tmp/centroid"

# extracted counts against the caps of 90 transistors and 32 kit resistors
integrator_count_extracted() {
    signoff extract signoff/integrator.toml integrator || return 2
    tclsh benches/ota_sweep/instances.tcl build/extracted/integrator.spice integrator 0 90 || return 1
    local resistors
    resistors=$(tclsh benches/ota_sweep/instances.tcl build/extracted/integrator.spice integrator \
        | sed -n 's/^integrator_resistors = //p')
    [[ $resistors =~ ^[0-9]+$ ]] || { echo "no resistor count"; return 1; }
    [ "$resistors" -le 32 ] || { echo "$resistors kit resistors, above the cap of 32"; return 1; }
    echo "$resistors kit resistors within the cap of 32"
}
run_case integrator_count_extracted pass --says "32 kit resistors within the cap of 32" -- integrator_count_extracted

# ------------------------------------------------------------------------------
# CMFB margin at the p-wells
# ------------------------------------------------------------------------------

at_least() {  # file figure count bound
    bash checks/figure_window.sh "$1" "$2" "$3" "$4" -
}
cm_cases=tests/cases/cm_loop
run_case cm_margin_reader_good pass --says "cmfb_pm_deg least 45.1 at ff_rclow" -- at_least $cm_cases/five.txt cmfb_pm_deg 5 45
run_case cm_margin_reader_low fail --says "cmfb_pm_deg 44.9 below 45" -- at_least $cm_cases/one_low.txt cmfb_pm_deg 5 45
run_case cm_margin_reader_low_first fail --says "cmfb_pm_deg 44.9 below 45" -- at_least $cm_cases/one_low_first.txt cmfb_pm_deg 5 45
run_case cm_margin_reader_garbled fail --says "not a number" -- at_least $cm_cases/garbled.txt cmfb_pm_deg 5 45
run_case cm_margin_reader_four fail --says "4 of 5 corners" -- at_least $cm_cases/four.txt cmfb_pm_deg 5 45
run_case cm_margin_reader_missing fail -- at_least $cm_cases/none.txt cmfb_pm_deg 5 45

# the extracted integrator at five corners (doc/integrator.md section 5)
integrator_cmfb_margin() {
    signoff sim signoff/integrator.toml cm_loop >"$integrator_tmp/cm_loop.txt" 2>&1 || return 2
    at_least "$integrator_tmp/cm_loop.txt" cmfb_pm_deg 5 45
}
run_case integrator_cmfb_margin pass --says "PASS window: cmfb_pm_deg" -- integrator_cmfb_margin

# damping of the kick: the lines of the cm_loop deck run on a given waveform
damping_case() {  # waveform expected
    local name deck log value
    name=$(basename "$1" .txt)
    deck=$integrator_tmp/$name.sp
    log=$integrator_tmp/$name.log
    [ -f "$1" ] || { echo "no waveform $1"; return 1; }
    {
        echo "* $name : damping lines of benches/cm_loop/cm_loop.sp on a given waveform"
        echo "vw w 0 pwl($(tr '\n' ' ' <"$1"))"
        echo ".control"
        echo "set num_threads=1"
        echo "setplot const"
        echo "let tstop = 60u"
        echo "let floor_uv = 5"
        echo "tran 50n \$&tstop"
        echo "let vocm = v(w)"
        echo "meas tran vocm_final_v avg vocm from=50u to=\$&tstop"
        sed -n '/^\* Damping of the kick/,/^\.endc/p' benches/cm_loop/cm_loop.sp
        echo ".end"
    } >"$deck"
    grep -q 'let cmfb_damping' "$deck" || { echo "no damping lines in benches/cm_loop/cm_loop.sp"; return 1; }
    ngspice -b "$deck" >"$log" 2>&1 || { echo "ngspice failed on $deck"; return 1; }
    grep -h '^cm_loop:' "$log"
    value=$(sed -n 's/^cmfb_damping = //p' "$log")
    [ -n "$value" ] || { echo "no damping printed"; return 1; }
    awk -v value="$value" -v expected="$2" 'BEGIN {
        if (value + 0 != value || value / expected - 1 > 0.002 || value / expected - 1 < -0.002) {
            printf "damping %s, expected %.4f\n", value, expected; exit 1
        }
        printf "damping %.4f as expected\n", value
    }'
}
run_case damping_decaying pass --says "damping 0.5912 as expected" -- damping_case $cm_cases/damping_decaying.txt 0.59116
run_case damping_deeper_first pass --says "damping 0.5399 as expected" -- damping_case $cm_cases/damping_deeper_first.txt 0.53987
run_case damping_deeper_later pass --says "damping 0.7346 as expected" -- damping_case $cm_cases/damping_deeper_later.txt 0.73459
run_case damping_overshoot_above_floor pass --says "damping 0.8561 as expected" -- \
    damping_case $cm_cases/damping_overshoot_above_floor.txt 0.85605
run_case damping_overshoot_below_floor pass --says "lower bound" -- \
    damping_case $cm_cases/damping_overshoot_below_floor.txt 0.86016
run_case damping_no_overshoot pass --says "lower bound" -- damping_case $cm_cases/damping_no_overshoot.txt 0.86016
run_case damping_no_undershoot fail --says "no undershoot after the kick" -- \
    damping_case $cm_cases/damping_no_undershoot.txt 1
run_case damping_undershoot_below_floor fail --says "no undershoot after the kick" -- \
    damping_case $cm_cases/damping_undershoot_below_floor.txt 1
run_case damping_garbled fail -- damping_case $cm_cases/damping_garbled.txt 1
run_case damping_missing fail --says "no waveform" -- damping_case $cm_cases/damping_none.txt 1

# window reader, both bounds and both orders of the extremes
window=checks/figure_window.sh
run_case window_inside pass --says "PASS window: cm_pm_deg within 60 to 123" -- bash $window $cm_cases/five.txt cm_pm_deg 5 60 123
run_case window_just_below fail --says "cm_pm_deg 60.988 below 61" -- bash $window $cm_cases/five.txt cm_pm_deg 5 61 123
run_case window_just_above fail --says "cm_pm_deg 122.37 above 122.3" -- bash $window $cm_cases/five.txt cm_pm_deg 5 60 122.3
run_case window_greatest_last fail --says "kick_settle_us 0.93223 above 0.9" -- bash $window $cm_cases/five.txt kick_settle_us 5 - 0.9
run_case window_greatest_first fail --says "kick_settle_us 0.93223 above 0.9" -- bash $window $cm_cases/one_low_first.txt kick_settle_us 5 - 0.9
run_case window_bad_bound fail --says "is no number" -- bash $window $cm_cases/five.txt cm_pm_deg 5 low 123
run_case window_bad_count fail --says "COUNT must be a whole number" -- bash $window $cm_cases/five.txt cm_pm_deg five 60 123
run_case window_no_figure fail --says "0 of 5 corners" -- bash $window $cm_cases/five.txt fu_khz 5 150 300
