# ------------------------------------------------------------------------------
# test_centroid.sh : common-centroid test on tiler instances and small cases
# ------------------------------------------------------------------------------

# draw a case layout, then test it
centroid_case() {  # layout shift_nm axis nets
    local dir=$TEST_TMP/centroid/$1_$2_$3_${4// /_}
    rm -rf "$dir"
    LAYOUT=$1 SHIFT_NM=$2 AXIS=$3 OUT_DIR=$dir magic_batch "$ROOT/tests/cases/centroid/draw.tcl" || return 2
    centroid centroid_case "$dir" "$4" "$dir/run"
}

# common-centroid instances of the sign-off configuration
run_case centroid_pair_p_cc pass --says "PASS centroid" -- centroid pair_p_cc build/tilers:build/leaves "ga gb" "$TEST_TMP/centroid/pair_p_cc"
run_case centroid_pair_dnw_cc pass --says "PASS centroid" -- centroid pair_dnw_cc build/tilers:build/leaves "ga gb" "$TEST_TMP/centroid/pair_dnw_cc"
run_case centroid_mirror_n_124 pass --says "PASS centroid" -- centroid mirror_n_124 build/tilers:build/leaves "d0 d1 d2" "$TEST_TMP/centroid/mirror_n_124"
run_case centroid_mirror_n_11 pass --says "PASS centroid" -- centroid mirror_n_11 build/tilers:build/leaves "d0 d1" "$TEST_TMP/centroid/mirror_n_11"
run_case centroid_mirror_p_11 pass --says "PASS centroid" -- centroid mirror_p_11 build/tilers:build/leaves "d0 d1" "$TEST_TMP/centroid/mirror_p_11"

# an interdigitated pair has no common centroid
run_case centroid_pair_n_id fail --says "differ by 453.333 nm" -- centroid pair_n_id build/tilers:build/leaves "ga gb" "$TEST_TMP/centroid/pair_n_id"

# one gate moved by one grid step passes, by two fails, both ways on both axes
run_case centroid_symmetric pass --says "greatest difference 0.000 nm" -- centroid_case symmetric 0 x "ga gb gc"
for axis in x y; do
    run_case centroid_plus_one_step_$axis pass -- centroid_case shift_a 5 $axis "ga gb gc"
    run_case centroid_plus_two_steps_$axis fail --says "differ by 10.000 nm" -- centroid_case shift_a 10 $axis "ga gb gc"
    run_case centroid_minus_one_step_$axis pass -- centroid_case shift_a -5 $axis "ga gb gc"
    run_case centroid_minus_two_steps_$axis fail --says "differ by 10.000 nm" -- centroid_case shift_a -10 $axis "ga gb gc"
done

# the greatest difference is found whichever pair holds it
run_case centroid_worst_last fail --says "centroids of ga and gc" -- centroid_case shift_c 15 x "ga gb gc"
run_case centroid_worst_first fail --says "centroids of gc and gb" -- centroid_case shift_c 15 x "gc gb ga"
run_case centroid_small_last pass -- centroid_case shift_c 5 x "ga gb gc"
run_case centroid_small_first pass -- centroid_case shift_c 5 x "gc gb ga"

# missing, empty or unreadable input
run_case centroid_device_missing fail --says "no device of group gb" -- centroid_case no_b 0 x "ga gb gc"
run_case centroid_empty_cell fail --says "holds no device" -- centroid_case empty 0 x "ga gb"
run_case centroid_no_layout fail --says "no layout" -- centroid pair_p_cc "$TEST_TMP/nowhere" "ga gb" "$TEST_TMP/centroid/none"
run_case centroid_garbled_layout fail -- centroid garbled tests/cases/centroid "ga gb" "$TEST_TMP/centroid/garbled"
run_case centroid_one_group fail --says "at least two groups" -- centroid pair_p_cc build/tilers:build/leaves "ga" "$TEST_TMP/centroid/one"
run_case centroid_group_twice fail --says "named twice" -- centroid pair_p_cc build/tilers:build/leaves "ga ga" "$TEST_TMP/centroid/twice"
