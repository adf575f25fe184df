# ------------------------------------------------------------------------------
# test_model.sh : loop synthesis, its table and its generated constants
# ------------------------------------------------------------------------------

model_tmp=$TEST_TMP/model
mkdir -p "$model_tmp"

run_case model_hand_case pass --says "PASS hand case" -- python3 tests/cases/model/hand_case.py

# one full run for the table cases, with the constants beside it
model_run() {
    python3 model/loop.py --constants "$model_tmp/loop_constants.inc" >"$model_tmp/table.txt" 2>&1
}
run_case model_full_run pass -- model_run

# every quantity of the plan's loop table has its row
model_rows=(
    "NTF out-of-band gain" "CT a1, optimised zeros" "CT a2, optimised zeros" "CT a3, optimised zeros"
    "resonator g1" "FIR a'1, 6 taps" "FIR a'2, 6 taps" "FIR a'3, 6 taps"
    "compensation Cc1" "compensation Cc2" "compensation Cc3" "compensation Cc4" "compensation Cc5"
    "in-band quantisation noise, uVrms" "R1 = Rdac at 300 K" "c1 = 1 / (R1 cap1 Fs)" "cap1 from Table 8"
    "Walden FoM, fJ/conv" "SQNR of the DT loop" "SQNR of the FIR loop" "SQNR with c1 x 0.5" "SQNR with c1 x 2.5"
)
for quantity in "${model_rows[@]}"; do
    name=model_row_$(echo "$quantity" | tr -c 'a-zA-Z0-9' '_' | sed 's/_*$//')
    run_case "$name" pass -- grep -qF -- "$quantity" "$model_tmp/table.txt"
done

# the retuned loop and its corner table with the integrator as built
for quantity in "Retuned loop: out-of-band gain 1.35" "scaled a'3" "FIR fit misfit after M clocks" \
                "Loop with the integrator as built"; do
    name=model_row_$(echo "$quantity" | tr -c 'a-zA-Z0-9' '_' | sed 's/_*$//')
    run_case "$name" pass -- grep -qF -- "$quantity" "$model_tmp/table.txt"
done
for corner in tt ss_rchigh ff_rclow ss_rclow ff_rchigh; do
    run_case model_corner_$corner pass -- grep -qE "^$corner +[0-9.]+ +[0-9.]+ .* retuned " "$model_tmp/table.txt"
done
run_case model_retuned_target pass --says "which meets the target of 86 dB" -- \
    grep -F "lowest SQNR of the retuned loop" "$model_tmp/table.txt"

# both differences that the reference holds are printed, not adopted
run_case model_dt_a3_mismatch pass --says "MISMATCH" -- grep -F "DT a3, optimised zeros" "$model_tmp/table.txt"
run_case model_fom_value pass -- grep -qE "^Walden FoM, fJ/conv +94\.5 +94\.50" "$model_tmp/table.txt"

# the committed constants are those the script writes
same_constants="bash tests/cases/model/same_constants.sh"
run_case model_constants_committed pass --says "PASS constants" -- \
    $same_constants benches/modulator/loop_constants.inc "$model_tmp/loop_constants.inc" 1e-3
run_case model_constants_reader_off fail --says "c2_loop" -- \
    $same_constants benches/modulator/loop_constants.inc tests/cases/model/constants_c2_off.inc 1e-3
run_case model_constants_reader_off_swapped fail --says "c2_loop" -- \
    $same_constants tests/cases/model/constants_c2_off.inc benches/modulator/loop_constants.inc 1e-3
run_case model_constants_reader_missing fail --says "cc5_loop is in one file only" -- \
    $same_constants benches/modulator/loop_constants.inc tests/cases/model/constants_no_cc5.inc 1e-3
run_case model_constants_reader_garbled fail --says "unparsed line" -- \
    $same_constants benches/modulator/loop_constants.inc tests/cases/model/constants_garbled.inc 1e-3
run_case model_constants_reader_no_file fail --says "cannot read" -- \
    $same_constants benches/modulator/loop_constants.inc tests/cases/model/none.inc 1e-3

# inputs the script refuses
run_case model_osr_zero fail --says "--osr must be positive" -- python3 model/loop.py --osr 0 --no-sweep
run_case model_order_four fail --says "--order 4 is not handled" -- python3 model/loop.py --order 4 --no-sweep
run_case model_missing_argument fail --says "expected one argument" -- python3 model/loop.py --osr
run_case model_points_not_power fail --says "power of two" -- python3 model/loop.py --points 1000 --no-sweep
run_case model_bin_outside fail --says "lies outside the band" -- python3 model/loop.py --bin 400 --no-sweep

# ------------------------------------------------------------------------------
# In-band SNDR estimator
# ------------------------------------------------------------------------------

estimator="python3 tests/cases/model/estimator_case.py"
run_case estimator_pure_tone pass --says "PASS pure tone" -- $estimator pure
run_case estimator_white_60 pass --says "PASS white noise at 60" -- $estimator white60
run_case estimator_white_90 pass --says "PASS white noise at 90" -- $estimator white90
run_case estimator_doubled_noise pass --says "PASS doubled noise power" -- $estimator doubled
run_case estimator_off_bin fail --says "not the stated tone bin 11" -- $estimator off_bin
run_case estimator_empty fail --says "the record is empty" -- $estimator empty
run_case estimator_nan fail --says "not finite" -- $estimator nan

# the symmetric Hann window, patched into a copy, must fail the pure tone
hann_copy() {
    local dir=$model_tmp/hann
    rm -rf "$dir" && mkdir -p "$dir" && cp -r model "$dir/" || return 2
    patch -s -p1 -d "$dir" <tests/cases/model/hann_window.patch || return 2
    $estimator pure "$dir/model"
}
run_case estimator_hann_patched fail --says "FAIL pure tone reads 9" -- hann_copy
