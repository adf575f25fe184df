# ------------------------------------------------------------------------------
# test_arrays.sh : resistor and MiM array tilers, chain values, centroids
# ------------------------------------------------------------------------------

arrays_cases=tests/cases/arrays
arrays_check="tclsh benches/arrays/check.tcl"

# ------------------------------------------------------------------------------
# Chain values
# ------------------------------------------------------------------------------

run_case arrays_run_real pass --says "every resistor and cap1 within 1.0 %" -- bash benches/arrays/run.sh "$TEST_TMP/arrays"
run_case arrays_check_good pass -- $arrays_check $arrays_cases/good.txt
run_case arrays_check_at_plus_limit pass -- $arrays_check $arrays_cases/tap_at_plus_limit.txt
run_case arrays_check_past_plus_limit fail --says "tap_n4_kohm" -- $arrays_check $arrays_cases/tap_past_plus_limit.txt
run_case arrays_check_at_minus_limit pass -- $arrays_check $arrays_cases/tap_at_minus_limit.txt
run_case arrays_check_past_minus_limit fail --says "tap_p2_kohm" -- $arrays_check $arrays_cases/tap_past_minus_limit.txt
run_case arrays_check_r1_off_taps fail --says "(six taps in parallel)  -1.7796 %" -- $arrays_check $arrays_cases/r1_off_taps.txt
run_case arrays_check_cap1_past fail --says "cap1_n_pf" -- $arrays_check $arrays_cases/cap1_past_limit.txt
run_case arrays_check_sense_past fail --says "sense_p_kohm" -- $arrays_check $arrays_cases/sense_past_limit.txt
run_case arrays_check_end_past fail --says "sense_end_kohm" -- $arrays_check $arrays_cases/end_past_limit.txt
run_case arrays_check_missing_end fail --says "missing figure sense_end_kohm" -- $arrays_check $arrays_cases/missing_end.txt
run_case arrays_check_resistor_added fail --says "resistors_total" -- $arrays_check $arrays_cases/sense_resistor_added.txt
run_case arrays_check_multiplier fail --says "res_dac_multipliers" -- $arrays_check $arrays_cases/multiplier.txt
run_case arrays_check_reversed fail --says "res_dac_reversed" -- $arrays_check $arrays_cases/reversed_unit.txt
run_case arrays_check_tiles_short fail --says "mim_cap1_tiles" -- $arrays_check $arrays_cases/tiles_short.txt
run_case arrays_check_fractional_count fail --says "not a count" -- $arrays_check $arrays_cases/fractional_count.txt
run_case arrays_check_missing_figure fail --says "missing figure sense_n_kohm" -- $arrays_check $arrays_cases/missing_sense.txt
run_case arrays_check_garbled fail --says "not a number" -- $arrays_check $arrays_cases/garbled_tap.txt
run_case arrays_check_negative fail --says "not positive" -- $arrays_check $arrays_cases/negative_r1.txt
run_case arrays_check_unparsed fail --says "is not a figure" -- $arrays_check $arrays_cases/unparsed_line.txt
run_case arrays_check_empty fail --says "no figures" -- $arrays_check $arrays_cases/empty.txt
run_case arrays_check_no_file fail --says "missing figures file" -- $arrays_check $arrays_cases/absent.txt

# ------------------------------------------------------------------------------
# Kit device counts of a netlist
# ------------------------------------------------------------------------------

arrays_netlists=$arrays_cases/netlists
arrays_count="tclsh benches/arrays/netlist.tcl"
run_case arrays_count_good pass --says "res_t_resistors = 5" -- $arrays_count $arrays_netlists/good.spice res_t
run_case arrays_count_multiplier fail --says "res_t_multipliers = 1" -- \
    bash -c "$arrays_count $arrays_netlists/multiplier.spice res_t && false"
run_case arrays_count_mult pass --says "res_t_multipliers = 1" -- $arrays_count $arrays_netlists/mult.spice res_t
run_case arrays_count_reversed pass --says "res_t_reversed = 1" -- $arrays_count $arrays_netlists/reversed.spice res_t
run_case arrays_count_other_cell fail --says "found 0" -- $arrays_count $arrays_netlists/other_cell.spice res_t
run_case arrays_count_two_cells fail --says "found 2" -- $arrays_count $arrays_netlists/two_cells.spice res_t
run_case arrays_count_no_ends fail --says "no .ends" -- $arrays_count $arrays_netlists/no_ends.spice res_t
run_case arrays_count_nfet fail --says "unexpected device" -- $arrays_count $arrays_netlists/nfet.spice res_t
run_case arrays_count_source fail --says "unexpected line" -- $arrays_count $arrays_netlists/source.spice res_t
run_case arrays_count_empty_cell fail --says "no kit passive" -- $arrays_count $arrays_netlists/empty_cell.spice res_t
run_case arrays_count_short_line fail --says "two ends" -- $arrays_count $arrays_netlists/short_line.spice res_t
run_case arrays_count_no_file fail --says "cannot read" -- $arrays_count $arrays_netlists/absent.spice res_t
run_case arrays_count_no_cell fail --says "usage" -- $arrays_count $arrays_netlists/good.spice

# ------------------------------------------------------------------------------
# Tilers
# ------------------------------------------------------------------------------

array_tiles=$TEST_TMP/array_tiles
run_case arrays_res_series_one pass --says "series, tap, 1 segment" -- tile resistor_array "$array_tiles/s1" build/leaves series tap 1 res_t
run_case arrays_res_series_three pass --says "order r r r" -- tile resistor_array "$array_tiles/s3" build/leaves series sense 3 res_t
run_case arrays_res_pair_two pass --says "order a b b a" -- tile resistor_array "$array_tiles/p2" build/leaves pair sense 2 res_t
run_case arrays_res_parallel_two pass --says "parallel, tap, 2" -- tile resistor_array "$array_tiles/par2" build/leaves parallel tap 2 res_t
run_case arrays_res_dac_two pass --says "order tp1 rn tn1 rp rp tn2 rn tp2" -- tile resistor_array "$array_tiles/dac2" build/leaves dac tap 2 res_t
run_case arrays_res_dac_odd fail --says "even tap count" -- tile_refused resistor_array "$array_tiles/dac3" build/leaves dac tap 3 res_t
run_case arrays_res_zero fail --says "at least 1" -- tile_refused resistor_array "$array_tiles/zero" build/leaves series tap 0 res_t
run_case arrays_res_pair_odd fail --says "needs an even count" -- tile_refused resistor_array "$array_tiles/odd" build/leaves pair tap 3 res_t
run_case arrays_res_not_number fail --says "not a whole number" -- tile_refused resistor_array "$array_tiles/nan" build/leaves series tap four res_t
run_case arrays_res_unknown_mode fail --says "unknown mode" -- tile_refused resistor_array "$array_tiles/mode" build/leaves ladder tap 4 res_t
run_case arrays_res_unknown_kind fail --says "unknown resistor kind" -- tile_refused resistor_array "$array_tiles/kind" build/leaves series r1 4 res_t
run_case arrays_res_missing_leaf fail --says "missing leaf" -- tile_refused resistor_array "$array_tiles/leaf" "$array_tiles/no_leaves" series tap 4 res_t
run_case arrays_res_arguments fail --says "usage" -- tile_refused resistor_array "$array_tiles/args" build/leaves series 4 res_t

# end segments in series: the chain e and no dummy in the subcircuit
tile_line() {  # line tiler out_dir leaf_dir args...
    local line=$1 name=${*: -1}
    shift
    tile "$@" || return 1
    grep -qxF -- "$line" "$2/$name.spice" || { echo "no line '$line' in $2/$name.spice"; return 1; }
    if grep -q '^xdummy' "$2/$name.spice" && [[ $line != xdummy* ]]; then
        echo "a dummy is left in $2/$name.spice"
        return 1
    fi
    echo "line '$line' found"
}
run_case arrays_res_pair_series_ends pass --says "ends series" -- \
    tile_line "xe_2 e_n1 e1 sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27" resistor_array "$array_tiles/pe" build/leaves pair sense 2 series res_t
run_case arrays_res_pair_dummy_ends pass --says "ends dummy" -- \
    tile_line "xdummy_2 sub sub sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27" resistor_array "$array_tiles/pd" build/leaves pair sense 2 dummy res_t
run_case arrays_res_unknown_ends fail --says "unknown end kind" -- tile_refused resistor_array "$array_tiles/ends" build/leaves pair sense 2 loose res_t
run_case arrays_res_arguments_many fail --says "usage" -- tile_refused resistor_array "$array_tiles/many" build/leaves pair sense 2 series extra res_t
run_case arrays_mim_two pass --says "4 rows (ABBA) of 1" -- tile mim_array "$array_tiles/m2" build/leaves 2 mim_t
run_case arrays_mim_ring_capacitor pass --says "14 ring capacitor tiles" -- \
    tile_line "xring_14 rt rb sky130_fd_pr__cap_mim_m3_1 w=15.805 l=15.805" mim_array "$array_tiles/mr" build/leaves 2 capacitor mim_t
run_case arrays_mim_ring_dummy pass --says "14 dummy tiles" -- \
    tile_line "xdummy_14 dum dum sky130_fd_pr__cap_mim_m3_1 w=15.805 l=15.805" mim_array "$array_tiles/md" build/leaves 2 dummy mim_t
run_case arrays_mim_unknown_ring fail --says "unknown ring kind" -- tile_refused mim_array "$array_tiles/mring" build/leaves 2 open mim_t
run_case arrays_mim_arguments_many fail --says "usage" -- tile_refused mim_array "$array_tiles/mmany" build/leaves 2 capacitor extra mim_t
run_case arrays_mim_zero fail --says "at least 2" -- tile_refused mim_array "$array_tiles/mzero" build/leaves 0 mim_t
run_case arrays_mim_odd fail --says "need an even count" -- tile_refused mim_array "$array_tiles/modd" build/leaves 5 mim_t
run_case arrays_mim_not_number fail --says "not a whole number" -- tile_refused mim_array "$array_tiles/mnan" build/leaves 2.5 mim_t
run_case arrays_mim_missing_leaf fail --says "missing leaf" -- tile_refused mim_array "$array_tiles/mleaf" "$array_tiles/no_leaves" 4 mim_t
run_case arrays_mim_arguments fail --says "usage" -- tile_refused mim_array "$array_tiles/margs" build/leaves mim_t

# ------------------------------------------------------------------------------
# Centroids of the two sides and of the two capacitors
# ------------------------------------------------------------------------------

arrays_dac_p="rp0+tp1_0+tp2_0+tp3_0+tp4_0+tp5_0+tp6_0"
arrays_dac_n="rn0+tn1_0+tn2_0+tn3_0+tn4_0+tn5_0+tn6_0"
run_case arrays_centroid_res_dac_sides pass --says "PASS centroid" -- \
    centroid res_dac build/tilers:build/leaves "$arrays_dac_p $arrays_dac_n" "$TEST_TMP/centroid/res_dac_sides"
run_case arrays_centroid_res_dac_roles pass --says "PASS centroid" -- \
    centroid res_dac build/tilers:build/leaves "rp0 rn0 ${arrays_dac_p#rp0+} ${arrays_dac_n#rn0+}" "$TEST_TMP/centroid/res_dac_roles"
run_case arrays_centroid_res_dac_two pass --says "PASS centroid" -- \
    centroid res_t "$array_tiles/dac2:build/leaves" "rp0+tp1_0+tp2_0 rn0+tn1_0+tn2_0" "$TEST_TMP/centroid/res_dac_two"
run_case arrays_centroid_res_sense pass --says "PASS centroid" -- \
    centroid res_sense build/tilers:build/leaves "a0+a1 b0+b1" "$TEST_TMP/centroid/res_sense"
run_case arrays_centroid_res_sense_halves pass --says "PASS centroid" -- \
    centroid res_sense build/tilers:build/leaves "a0 b0" "$TEST_TMP/centroid/res_sense_halves"
run_case arrays_centroid_res_taps_apart fail --says "centroids of" -- \
    centroid res_dac build/tilers:build/leaves "tp1_0 tn1_0" "$TEST_TMP/centroid/res_taps_apart"

moved_tile() {  # shift_units
    local dir=$TEST_TMP/mim_moved_$1
    rm -rf "$dir"
    bash tests/cases/centroid/move_tile.sh build/tilers/mim_small.mag mim_tile_0 "$1" "$dir" || return 2
    centroid mim_small "$dir:build/leaves" "ta tb" "$dir/run"
}

run_case arrays_centroid_mim_small pass --says "PASS centroid" -- centroid mim_small build/tilers:build/leaves "ta tb" "$TEST_TMP/centroid/mim_small"
run_case arrays_centroid_mim_cap1 pass --says "PASS centroid" -- centroid mim_cap1 build/tilers:build/leaves "ta tb" "$TEST_TMP/centroid/mim_cap1"
run_case arrays_centroid_mim_moved fail --says "differ by 25.000 nm" -- moved_tile 20
