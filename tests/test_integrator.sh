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
