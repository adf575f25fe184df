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

# ------------------------------------------------------------------------------
# Resistor chains and the array instances
# ------------------------------------------------------------------------------

# one resistor array tiled from a copy of the tilers, with or without a patch
patched_array() {  # patch count name dir
    local patch=$1 dir=$4
    rm -rf "$dir"
    mkdir -p "$dir/src" "$dir/out"
    cp -r tilers leaves "$dir/src/"
    if [ -n "$patch" ]; then
        patch -s -p1 -d "$dir/src" <"$patch" || return 2
    fi
    TILER=resistor_array TILER_ARGS="pair sense $2 series $3 $dir/out $ROOT/build/leaves" \
        magic_batch "$dir/src/tilers/lib/run.tcl" || return 2
}

chain_case() {  # patch count nets
    local dir=$TEST_TMP/centroid/chain_$2_$(basename "${1:-clean}" .patch)
    patched_array "$1" "$2" res_chain "$dir" || return 2
    centroid res_chain "$dir/out:build/leaves" "$3" "$dir/run"
}

# a chain by its far end net and with the end chain as a third group; the
# near ends and the DAC and MiM arrays are cases of tests/test_arrays.sh
run_case centroid_chain_sense_far_ends pass --says "PASS centroid" -- \
    centroid res_sense build/tilers:build/leaves "a1 b1" "$TEST_TMP/centroid/sense_far_ends"
run_case centroid_chain_sense_with_ends pass --says "PASS centroid" -- \
    centroid res_sense build/tilers:build/leaves "a0 b0 e0" "$TEST_TMP/centroid/sense_with_ends"
run_case centroid_chain_two_segments pass --says "2 devices" -- chain_case "" 2 "a0 b0"
run_case centroid_chain_four_segments pass --says "4 devices" -- chain_case "" 4 "a0 b0"

# three segments a chain in a b b a a b, a third of the 1690 nm pitch apart
run_case centroid_chain_three_segments fail --says "differ by 563.333 nm" -- \
    chain_case tests/cases/centroid/pair_odd.patch 3 "a0 b0"

# a planted pair in a a b b, two pitches apart
run_case centroid_chain_planted_aabb fail --says "differ by 3380.000 nm" -- \
    chain_case tests/cases/centroid/pair_aabb.patch 2 "a0 b0"

# a group that names a net of another group
run_case centroid_chain_both_ends_apart fail --says "lies on the chains of groups a0 and a1" -- \
    centroid res_sense build/tilers:build/leaves "a0 a1" "$TEST_TMP/centroid/sense_both_ends"
run_case centroid_chain_net_named_twice fail --says "net a1 is named by groups a0+a1 and a1" -- \
    centroid res_sense build/tilers:build/leaves "a0+a1 a1" "$TEST_TMP/centroid/sense_named_twice"
