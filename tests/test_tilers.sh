# ------------------------------------------------------------------------------
# test_tilers.sh : pair and mirror tilers, their rows and their bad inputs
# ------------------------------------------------------------------------------

# devices in the netlist, one for each finger
tile_devices() {  # expected tiler out_dir leaf_dir args...
    local expected=$1 count
    shift
    count=$(tile "$@" | tail -n 1) || return 1
    echo "devices $count"
    [ "$count" = "$expected" ]
}

tiles=$TEST_TMP/tilers
leaves=build/leaves

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

row_kinds() {
    tclsh /dev/stdin <<EOF2
source tilers/lib/array.tcl
puts [column_kinds {$1}]
EOF2
}

run_case tilers_row_abba pass --says "d s d s d" -- row_kinds "a b b a"
run_case tilers_row_doubles pass --says "s d s d s" -- row_kinds "a a b b"
run_case tilers_row_odd_inner_run fail --says "odd" -- row_kinds "a b a"
run_case tilers_row_one_device pass --says "s d s" -- row_kinds "a a"

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

run_case tilers_pair_id_one pass -- tile_devices 2 pair "$tiles/id1" $leaves nfet interdigitated 1 pair_t
run_case tilers_pair_id_odd pass -- tile_devices 10 pair "$tiles/id5" $leaves pfet interdigitated 5 pair_t
run_case tilers_pair_cc_two pass --says "1 row(s): ABBA" -- tile pair "$tiles/cc2" $leaves nfet centroid 2 pair_t
run_case tilers_pair_cc_six pass --says "2 row(s): ABBAAB / BAABBA" -- tile pair "$tiles/cc6" $leaves nfet_dnw centroid 6 pair_t
run_case tilers_pair_cc_odd fail --says "needs an even finger count" -- tile_refused pair "$tiles/cc3" $leaves nfet centroid 3 pair_t
run_case tilers_pair_zero fail --says "at least 1" -- tile_refused pair "$tiles/zero" $leaves nfet interdigitated 0 pair_t
run_case tilers_pair_not_number fail --says "not a whole number" -- tile_refused pair "$tiles/nan" $leaves nfet interdigitated 2.5 pair_t
run_case tilers_pair_unknown_leaf fail --says "unknown leaf" -- tile_refused pair "$tiles/leaf" $leaves nfet_lvt centroid 2 pair_t
run_case tilers_pair_unknown_pattern fail --says "unknown pattern" -- tile_refused pair "$tiles/pattern" $leaves nfet spiral 2 pair_t
run_case tilers_pair_missing_leaf fail --says "missing leaf" -- tile_refused pair "$tiles/missing" "$tiles/no_leaves" pfet centroid 2 pair_t
run_case tilers_pair_bad_name fail --says "cell name" -- tile_refused pair "$tiles/name" $leaves nfet centroid 2 Pair
run_case tilers_pair_arguments fail --says "usage" -- tile_refused pair "$tiles/arguments" $leaves nfet centroid pair_t

# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------

mirror_row_of() {
    tclsh /dev/stdin <<EOF2
source tilers/mirror.tcl
lassign [mirror_row {$1}] arrangement row note
puts "\$arrangement: \$row (\$note)"
EOF2
}

# centroid test on the drains of a mirror built into folder
mirror_centroid() {  # folder nets
    centroid mirror_t "$1:$leaves" "$2" "$1/run"
}

# rows: symmetric, one device at the ends and one at the centre either way
# round, just past the symmetric rule, found by search, and the search limit
run_case tilers_mirror_row_11 pass --says "common-centroid: d0 d1 d1 d0 (symmetric row" -- mirror_row_of "2 2"
run_case tilers_mirror_row_13 pass --says "common-centroid: d1 d1 d1 d0 d0 d1 d1 d1" -- mirror_row_of "2 6"
run_case tilers_mirror_row_31 pass --says "common-centroid: d0 d0 d0 d1 d1 d0 d0 d0" -- mirror_row_of "6 2"
run_case tilers_mirror_row_22 pass --says "common-centroid: d0 d0 d1 d1 d1 d1 d0 d0" -- mirror_row_of "4 4"
run_case tilers_mirror_row_124 pass --says "common-centroid: d2 d2 d1 d1 d2 d2 d0 d0 d2 d2 d1 d1 d2 d2" -- mirror_row_of "2 4 8"
run_case tilers_mirror_row_two_twos pass --says "common-centroid: d0 d2 d2 d1 d1 d2 d2 d0" -- mirror_row_of "2 2 4"
run_case tilers_mirror_row_three_twos pass --says "interleaved: d0 d0 d1 d1 d2 d2 (no common-centroid row exists (exhaustive search, 13 nodes))" -- mirror_row_of "2 2 2"
run_case tilers_mirror_row_searched pass --says "common-centroid: d1 d1 d2 d2 d2 d2 d0 d0 d1 d1 d1 d1 d2 d2 (no symmetric row exists, this row was found by search" -- mirror_row_of "2 6 6"
run_case tilers_mirror_row_odd_even_row pass --says "interleaved: d0 d1 (no common-centroid row exists, because an odd count" -- mirror_row_of "1 1"
run_case tilers_mirror_row_odd_searched pass --says "interleaved: d0 d2 d2 d1 d1 d2 d2 (no common-centroid row exists (exhaustive search, 1 node))" -- mirror_row_of "1 2 4"
run_case tilers_mirror_row_at_search_limit pass --says "found by search and has equal centroids (1946 nodes))" -- mirror_row_of "6 6 6 6"
run_case tilers_mirror_row_past_search_limit pass --says "interleaved: d0 d1 d1 d2 d2 d1 d1 d2 d2 d1 d1 d2 d2 d0 d0 d1 d1 d2 d2 d0 d0 d1 d1 d2 d2 (no symmetric row exists, and rows of more than 24 fingers (25 here) are not searched" -- mirror_row_of "5 10 10"
run_case tilers_mirror_row_three_odd fail --says "at most two can end a row" -- mirror_row_of "1 3 1"

# every ratio set against exact centroids and brute force, and the size of
# the search
mirror_sweep="tclsh tests/cases/mirror/sweep.tcl"
run_case tilers_mirror_sweep pass --says "PASS sweep" -- $mirror_sweep 10 20 5000
run_case tilers_mirror_sweep_at_nodes pass --says "largest search: 3090 nodes" -- $mirror_sweep 0 0 3090
run_case tilers_mirror_sweep_past_nodes fail --says "more than 3089 nodes" -- $mirror_sweep 0 0 3089
run_case tilers_mirror_sweep_garbled fail --says "usage" -- $mirror_sweep 10 twenty 5000
run_case tilers_mirror_sweep_missing fail --says "usage" -- $mirror_sweep 10 20

# built and through the centroid test; an interleaved row must fail it
run_case tilers_mirror_11_1 pass --says "interleaved: d0 d1" -- tile mirror "$tiles/m11_1" $leaves nfet 1:1 1 mirror_t
run_case tilers_mirror_11_1_centroid fail --says "differ by 1360.000 nm" -- mirror_centroid "$tiles/m11_1" "d0 d1"
run_case tilers_mirror_11_2 pass --says "common-centroid: d0 d1 d1 d0" -- tile mirror "$tiles/m11_2" $leaves nfet 1:1 2 mirror_t
run_case tilers_mirror_11_2_centroid pass --says "PASS centroid" -- mirror_centroid "$tiles/m11_2" "d0 d1"
run_case tilers_mirror_11_3 pass --says "interleaved: d0 d0 d0 d1 d1 d1" -- tile mirror "$tiles/m11_3" $leaves nfet 1:1 3 mirror_t
run_case tilers_mirror_11_3_centroid fail --says "differ by 4080.000 nm" -- mirror_centroid "$tiles/m11_3" "d0 d1"
run_case tilers_mirror_22_1 pass --says "common-centroid: d0 d1 d1 d0" -- tile mirror "$tiles/m22_1" $leaves pfet 2:2 1 mirror_t
run_case tilers_mirror_22_1_centroid pass --says "PASS centroid" -- mirror_centroid "$tiles/m22_1" "d0 d1"
run_case tilers_mirror_13_2 pass --says "common-centroid: d1 d1 d1 d0 d0 d1 d1 d1" -- tile mirror "$tiles/m13_2" $leaves nfet_dnw 1:3 2 mirror_t
run_case tilers_mirror_13_2_centroid pass --says "PASS centroid" -- mirror_centroid "$tiles/m13_2" "d0 d1"
run_case tilers_mirror_31_2 pass --says "common-centroid: d0 d0 d0 d1 d1 d0 d0 d0" -- tile mirror "$tiles/m31_2" $leaves pfet 3:1 2 mirror_t
run_case tilers_mirror_31_2_centroid pass --says "PASS centroid" -- mirror_centroid "$tiles/m31_2" "d0 d1"
run_case tilers_mirror_124_2 pass --says "common-centroid: d2 d2 d1 d1 d2 d2 d0 d0" -- tile mirror "$tiles/m124" $leaves nfet 1:2:4 2 mirror_t
run_case tilers_mirror_124_2_centroid pass --says "PASS centroid" -- mirror_centroid "$tiles/m124" "d0 d1 d2"
run_case tilers_mirror_133_2 pass --says "found by search" -- tile mirror "$tiles/m133_2" $leaves nfet 1:3:3 2 mirror_t
run_case tilers_mirror_133_2_centroid pass --says "PASS centroid" -- mirror_centroid "$tiles/m133_2" "d0 d1 d2"
run_case tilers_mirror_124_1 pass --says "interleaved: d0 d2 d2 d1 d1 d2 d2" -- tile mirror "$tiles/m124s" $leaves nfet 1:2:4 1 mirror_t
run_case tilers_mirror_124_1_centroid fail --says "differ by 4760.000 nm" -- mirror_centroid "$tiles/m124s" "d0 d1 d2"

# devices and bad input
run_case tilers_mirror_devices pass -- tile_devices 14 mirror "$tiles/m124d" $leaves pfet 1:2:4 2 mirror_t
run_case tilers_mirror_ratio_zero fail --says "must be at least 1" -- tile_refused mirror "$tiles/rzero" $leaves nfet 1:0:4 2 mirror_t
run_case tilers_mirror_ratio_text fail --says "not a whole number" -- tile_refused mirror "$tiles/rtext" $leaves nfet 1:x 2 mirror_t
run_case tilers_mirror_ratio_empty fail --says "not a whole number" -- tile_refused mirror "$tiles/rempty" $leaves nfet 1:1: 2 mirror_t
run_case tilers_mirror_one_device fail --says "at least one output" -- tile_refused mirror "$tiles/rone" $leaves nfet 4 2 mirror_t
run_case tilers_mirror_three_odd fail --says "at most two can end a row" -- tile_refused mirror "$tiles/rodd" $leaves nfet 1:1:1 1 mirror_t
run_case tilers_mirror_step_zero fail --says "at least 1" -- tile_refused mirror "$tiles/szero" $leaves nfet 1:2 0 mirror_t
run_case tilers_mirror_unknown_leaf fail --says "unknown leaf" -- tile_refused mirror "$tiles/mleaf" $leaves unknown_fet 1:2 2 mirror_t
run_case tilers_mirror_missing_leaf fail --says "missing leaf" -- tile_refused mirror "$tiles/mmissing" "$tiles/no_leaves" nfet 1:2 2 mirror_t
