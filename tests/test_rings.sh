# ------------------------------------------------------------------------------
# test_rings.sh : guard-ring and deep n-well rule on clean and faulty copies
# ------------------------------------------------------------------------------

rings() {  # --dir layouts --gds gds_dir cells...
    bash checks/rings.sh "$@"
}

# A copy of the tilers and leaf scripts with a fault patch, and one pair
# tiled from it, in a folder of its own
patched_pair() {  # patch leaf pattern fingers name dir
    local patch=$1 dir=$6
    rm -rf "$dir"
    mkdir -p "$dir/src" "$dir/out"
    cp -r tilers leaves "$dir/src/"
    patch -s -p1 -d "$dir/src" <"$patch" || return 2
    TILER=pair TILER_ARGS="$2 $3 $4 $5 $dir/out $ROOT/build/leaves" \
        magic_batch "$dir/src/tilers/lib/run.tcl" || return 2
}

rings_on_patched() {  # patch name
    local dir=$TEST_TMP/rings_$2
    patched_pair "$1" nfet_dnw centroid 4 pair_dnw_cc "$dir" || return 2
    rings --dir "$dir/out" --gds "$dir/gds" pair_dnw_cc
}

# clean instances, and the pairs from the two faulty copies
run_case rings_clean_dnw_pair pass --says "PASS rings: pair_dnw_cc" -- rings --gds "$TEST_TMP/rings_gds" pair_dnw_cc
run_case rings_clean_pfet_pair pass --says "PASS rings: pair_p_cc" -- rings --gds "$TEST_TMP/rings_gds" pair_p_cc
run_case rings_clean_nfet_pair pass --says "PASS rings: pair_n_id" -- rings --gds "$TEST_TMP/rings_gds" pair_n_id
run_case rings_clean_mirror pass --says "PASS rings: mirror_n_124" -- rings --gds "$TEST_TMP/rings_gds" mirror_n_124
run_case rings_dnw_removed fail --says "8 nfet_dnw outside a closed p+ ring and deep n-well" -- \
    rings_on_patched tests/faults/dnw_removed.patch dnw_removed
run_case rings_guard_ring_removed fail --says "8 nfet_dnw outside a closed p+ ring" -- \
    rings_on_patched tests/faults/guard_ring_removed.patch guard_ring_removed

# netlists and files that must fail
netlist_case() {  # netlist gds cell
    klayout -b -r checks/rings.lydrc -rd gds="$2" -rd netlist="$1" -rd cell="$3"
}
run_case rings_extra_device fail --says "fewer than the 13 listed" -- \
    netlist_case tests/cases/rings/pair_dnw_cc_extra.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_extra_pfet fail --says "pfet gates, fewer than the 1 listed" -- \
    netlist_case tests/cases/rings/pair_dnw_cc_pfet.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_substrate_nfet_no_ring fail --says "8 nfet outside a closed p+ ring" -- \
    netlist_case tests/cases/rings/pair_dnw_cc_vss.spice "$TEST_TMP/rings_guard_ring_removed/gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_shared_dnw_gates fail --says "1 nfet outside a closed p+ ring" -- \
    netlist_case tests/cases/rings/pair_dnw_cc_mixed.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_no_subcircuit fail --says "no subcircuit pair_dnw_cc" -- \
    netlist_case tests/cases/rings/other_cell.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_no_transistor fail --says "lists no transistor" -- \
    netlist_case tests/cases/rings/no_transistor.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_missing_gds fail --says "cannot read" -- \
    netlist_case build/tilers/pair_dnw_cc.spice "$TEST_TMP/rings_gds/absent.gds" pair_dnw_cc
run_case rings_unreadable_gds fail -- \
    netlist_case build/tilers/pair_dnw_cc.spice tests/cases/rings/garbled_gds.txt pair_dnw_cc
run_case rings_missing_netlist fail --says "cannot read" -- \
    netlist_case tests/cases/rings/absent.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_missing_layout fail --says "no layout" -- rings --dir "$TEST_TMP/nowhere" --gds "$TEST_TMP/rings_gds_none" pair_dnw_cc

# nfets on vss in deep n-well: the pair, the OTA's reference mirror and the OTA
run_case rings_substrate_nfet_in_dnw pass --says "PASS rings: pair_dnw_cc" -- \
    netlist_case tests/cases/rings/pair_dnw_cc_vss.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_ota_ref pass --says "PASS rings: ota_ref" -- \
    rings --dir build/tilers --gds "$TEST_TMP/rings_gds" ota_ref
run_case rings_ground_nfet_in_dnw pass --says "PASS rings: ota_ref" -- \
    rings --dir build/tilers --netlist tests/cases/rings/ota_ref_vss.spice --gds "$TEST_TMP/rings_gds" ota_ref
run_case rings_ota pass --says "PASS rings: ota: 53 devices listed" -- \
    rings --dir build/blocks --netlist build/blocks/ota.spice --gds "$TEST_TMP/rings_gds" ota

# flattened netlists, each bulk named by the top cell
run_case rings_wrapped_nfet_dnw fail --says "6 nfet_dnw outside a closed p+ ring and deep n-well" -- \
    netlist_case tests/cases/rings/pair_n_id_wrapped.spice "$TEST_TMP/rings_gds/pair_n_id.gds" pair_n_id
run_case rings_wrapped_nfet pass --says "PASS rings: pair_n_id: 6 devices listed" -- \
    netlist_case tests/cases/rings/pair_n_id_wrapped_vss.spice "$TEST_TMP/rings_gds/pair_n_id.gds" pair_n_id
run_case rings_undefined_subcircuit fail --says "subcircuit pair_half is instantiated but not defined" -- \
    netlist_case tests/cases/rings/undefined_subcircuit.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
run_case rings_self_instance fail --says "subcircuit pair_half instantiates itself" -- \
    netlist_case tests/cases/rings/self_instance.spice "$TEST_TMP/rings_gds/pair_dnw_cc.gds" pair_dnw_cc
