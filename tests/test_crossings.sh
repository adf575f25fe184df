# ------------------------------------------------------------------------------
# test_crossings.sh : crossing reader on hand-written run folders
# ------------------------------------------------------------------------------

crossings_tmp=$TEST_TMP/crossings
crossings_cases=tests/cases/crossings
mkdir -p "$crossings_tmp"

# reader on the case runs with the case limits; stdout dropped, so that a
# text found by --says came on stderr
crossings() {
    tclsh checks/crossings.tcl --toml $crossings_cases/limits.toml $crossings_cases/runs "$@"
}
crossings_stderr() {
    crossings "$@" >/dev/null
}

# passes when the reader succeeds and its output lacks the text
crossings_lacks() {  # text crossing...
    local text=$1
    shift
    crossings "$@" >"$crossings_tmp/lacks.md" || return 1
    if grep -qF -- "$text" "$crossings_tmp/lacks.md"; then
        echo "found '$text'"
        return 1
    fi
}

# ------------------------------------------------------------------------------
# Good set, with the project's limits and with the case limits
# ------------------------------------------------------------------------------
run_case crossings_good pass --says "Latched crossings: none." -- crossings ss_m40c_1v14 ff_85c_1v26
run_case crossings_project_limits pass --says "| ota_pm | ota_ac.pm_deg (deg) | at least 60 (row) | 80.76 | 77.38 |" -- \
    tclsh checks/crossings.tcl tests/cases/crossings/runs ss_m40c_1v14 ff_85c_1v26
run_case crossings_bias pass --says "| ss_m40c_1v14 | 11.57 | 57.85 | 0.3311 | 0.3499 | not latched |" -- \
    crossings ss_m40c_1v14 ff_85c_1v26
run_case crossings_mismatch_row_left_out pass -- crossings_lacks ota_gbw_mismatch ss_m40c_1v14 ff_85c_1v26
run_case crossings_other_bench_left_out pass -- crossings_lacks sndr ss_m40c_1v14 ff_85c_1v26

# ------------------------------------------------------------------------------
# Broken run folders
# ------------------------------------------------------------------------------
run_case crossings_missing_folder fail --says "no run folder $crossings_cases/runs/nokit_27c_1v2" -- \
    crossings_stderr ss_m40c_1v14 nokit_27c_1v2
run_case crossings_garbled_figure fail --says "ota_ac.gbw_mhz is not a number: '6.3510e+0Warning:'" -- \
    crossings_stderr ss_m40c_1v14 tt_27c_garbled
run_case crossings_missing_figure fail --says "prints no gbw_mhz" -- crossings_stderr tt_27c_no_gbw
run_case crossings_named_twice fail --says "a crossing is named twice" -- crossings_stderr ss_m40c_1v14 ss_m40c_1v14
run_case crossings_no_crossing fail --says "usage" -- crossings_stderr

# a limit that is no number
crossings_bad_limit() {
    sed 's/^min    = 4$/min    = four/' $crossings_cases/limits.toml >"$crossings_tmp/bad_limit.toml"
    tclsh checks/crossings.tcl --toml "$crossings_tmp/bad_limit.toml" $crossings_cases/runs ss_m40c_1v14 >/dev/null
}
run_case crossings_bad_limit fail --says "row ota_gbw: min is not a number: 'four'" -- crossings_bad_limit

# ------------------------------------------------------------------------------
# Results that are reported, not failures
# ------------------------------------------------------------------------------
run_case crossings_latched pass \
    --says "| ff_85c_1v26_latched | 46.14 | 230.7 | 0.09214 | 0.3501 | latched: cm_loop.vocm_error_mv = 675.7 mV, cm_loop.vocm_peak_v = 1.175 V |" -- \
    crossings ss_m40c_1v14 ff_85c_1v26_latched
run_case crossings_latched_listed pass --says "Latched crossings: ff_85c_1v26_latched." -- \
    crossings ss_m40c_1v14 ff_85c_1v26_latched
run_case crossings_failed_measure pass \
    --says "ff_85c_1v26_latched:ota_gbw: ota_ac.gbw_mhz not measured (the measure unity, phase_unity failed" -- \
    crossings ff_85c_1v26_latched
run_case crossings_bench_note pass \
    --says "ss_m40c_1v14:cmfb_damping: cm_loop.cmfb_damping not measured (no undershoot after the kick" -- \
    crossings ss_m40c_1v14
run_case crossings_voided_run pass --says "tt_27c_timestep:integ_fu_low: integ.fu_khz not measured (ngspice: doAnalyses" -- \
    crossings tt_27c_timestep

# ------------------------------------------------------------------------------
# Limits: just past and just inside, on a row and on a goal
# ------------------------------------------------------------------------------
run_case crossings_row_just_past pass \
    --says "ss_m40c_1v14:ota_gbw: ota_ac.gbw_mhz = 3.998 MHz, at least 4 (row), margin -0.002 MHz" -- \
    crossings ss_m40c_1v14 ff_85c_1v26
run_case crossings_row_just_inside pass -- crossings_lacks "ff_85c_1v26:ota_gbw" ss_m40c_1v14 ff_85c_1v26
run_case crossings_goal_just_past pass \
    --says "ff_85c_1v26:ota_fbb_p_high: ota_op.fbb_p_v = 0.3501 V, at most 0.35 (goal), margin -0.0001 V" -- \
    crossings ss_m40c_1v14 ff_85c_1v26
run_case crossings_goal_just_inside pass -- crossings_lacks "ss_m40c_1v14:ota_fbb_p_high" ss_m40c_1v14 ff_85c_1v26

# ------------------------------------------------------------------------------
# Worst of two crossings, in both orders
# ------------------------------------------------------------------------------
run_case crossings_worst_min_cold_first pass --says "| 3.998 | 4.002 | 3.998 (ss_m40c_1v14) |" -- \
    crossings ss_m40c_1v14 ff_85c_1v26
run_case crossings_worst_min_hot_first pass --says "| 4.002 | 3.998 | 3.998 (ss_m40c_1v14) |" -- \
    crossings ff_85c_1v26 ss_m40c_1v14
run_case crossings_worst_max_cold_first pass --says "| 0.3499 | 0.3501 | 0.3501 (ff_85c_1v26) |" -- \
    crossings ss_m40c_1v14 ff_85c_1v26
run_case crossings_worst_max_hot_first pass --says "| 0.3501 | 0.3499 | 0.3501 (ff_85c_1v26) |" -- \
    crossings ff_85c_1v26 ss_m40c_1v14
run_case crossings_worst_not_measured pass --says "| not measured | 0.5376 | not measured (ss_m40c_1v14) |" -- \
    crossings ss_m40c_1v14 ff_85c_1v26
