# ------------------------------------------------------------------------------
# test_noise.sh : noise bench, source sizing and static case
# ------------------------------------------------------------------------------

noise_cases=tests/cases/noise
noise_tmp=$TEST_TMP/noise
mkdir -p "$noise_tmp"
resistors="tclsh benches/noise/resistors.tcl"

# ------------------------------------------------------------------------------
# Device classes and resistor noise sources
# ------------------------------------------------------------------------------

classes_case() {  # netlist expected
    $resistors classes "$1" integrator | sort >"$noise_tmp/classes.txt" || return 1
    diff -u "$2" "$noise_tmp/classes.txt" || return 1
    echo "classes as expected"
}
run_case noise_classes_small pass --says "classes as expected" -- \
    classes_case $noise_cases/small.spice $noise_cases/small_classes.txt
run_case noise_classes_multiplier fail --says "carries a multiplier (m=2)" -- \
    $resistors classes $noise_cases/multiplier.spice integrator
run_case noise_classes_other_resistor fail --says "whose noise this bench does not know" -- \
    $resistors classes $noise_cases/other_resistor.spice integrator
run_case noise_classes_unknown_device fail --says "unexpected device q9" -- \
    $resistors classes $noise_cases/unknown_device.spice integrator
run_case noise_classes_no_cell fail --says "expected one subcircuit integrator, found 0" -- \
    $resistors classes $noise_cases/no_cell.spice integrator
run_case noise_classes_no_resistor fail --says "no kit resistor" -- \
    $resistors classes $noise_cases/no_resistor.spice integrator
run_case noise_classes_no_file fail --says "cannot read" -- \
    $resistors classes $noise_cases/none.spice integrator

# the extracted integrator: 12 units of R1, 12 taps, the sense chain with the
# CMFB zero, 2 end dummies, 24 drivers and the 53 OTA transistors
classes_extracted() {
    signoff extract signoff/integrator.toml integrator >/dev/null || return 2
    local counts
    counts=$($resistors classes build/extracted/integrator.spice integrator | awk '{print $2}' | sort | uniq -c \
        | awk '$2 != "wiring" {printf "%s %s, ", $2, $1}')
    echo "$counts"
    [ "$counts" = "driver 24, dummy 2, ota 53, r1 12, sense 6, tap 12, " ]
}
run_case noise_classes_extracted pass --says "r1 12, sense 6, tap 12" -- classes_extracted

units_deck() {
    $resistors units $noise_cases/small.spice integrator header.spice | grep -E '^xunit_' || return 1
}
run_case noise_units_two_kinds pass --says "xunit_1 unit_1 unit_bias 0 sky130_fd_pr__res_xhigh_po_0p69 l=79.27" -- units_deck
inject_case() {  # units_log
    $resistors inject $noise_cases/small.spice integrator "$1" | grep -E '^[vrf]body_'
}
run_case noise_inject_good pass --says "fbody_x1 inp xdut.vgp vbody_x1 1" -- inject_case $noise_cases/units_good.txt
run_case noise_inject_ground pass --says "rbody_x5 body_x5 0 2.5000076873e+05" -- inject_case $noise_cases/units_good.txt
inject_no_dummy() {
    ! inject_case $noise_cases/units_good.txt | grep -q 'x6' && echo "no source on the dummy"
}
run_case noise_inject_no_dummy pass --says "no source on the dummy" -- inject_no_dummy
run_case noise_inject_missing fail --says "expected one value of unit_1_ohm, found 0" -- \
    inject_case $noise_cases/units_missing.txt
run_case noise_inject_twice fail --says "expected one value of unit_1_ohm, found 2" -- \
    inject_case $noise_cases/units_twice.txt
run_case noise_inject_garbled fail --says "is not a resistance" -- inject_case $noise_cases/units_garbled.txt
run_case noise_inject_negative fail --says "is not a resistance" -- inject_case $noise_cases/units_negative.txt
run_case noise_inject_no_log fail --says "cannot read" -- inject_case $noise_cases/units_none.txt

# ------------------------------------------------------------------------------
# Split by class
# ------------------------------------------------------------------------------

split_case() {  # devices classes
    tclsh benches/noise/split.tcl "$1" "${2:-$noise_cases/split_classes.txt}"
}
run_case noise_split_ota pass --says "ota_uv = 4" -- split_case $noise_cases/split_good.txt
run_case noise_split_r1 pass --says "r1_uv = 2.4" -- split_case $noise_cases/split_good.txt
run_case noise_split_tap pass --says "tap_uv = 1.8" -- split_case $noise_cases/split_good.txt
run_case noise_split_body pass --says "body_uv = 3" -- split_case $noise_cases/split_good.txt
run_case noise_split_sum_off fail --says "the devices add up to" -- split_case $noise_cases/split_sum_off.txt
run_case noise_split_garbled fail --says "unparsed line" -- split_case $noise_cases/split_garbled.txt
run_case noise_split_no_class fail --says "has no class" -- split_case $noise_cases/split_no_class.txt
run_case noise_split_bench_element fail --says "inoise_total_rload_p is no device of xdut" -- \
    split_case $noise_cases/split_bench_element.txt
run_case noise_split_no_total fail --says "no inoise_total" -- split_case $noise_cases/split_no_total.txt
run_case noise_split_two_totals fail --says "two values of inoise_total" -- split_case $noise_cases/split_two_totals.txt
run_case noise_split_classes_garbled fail --says "unparsed line: x2 amplifier" -- \
    split_case $noise_cases/split_good.txt $noise_cases/split_classes_garbled.txt
run_case noise_split_no_file fail --says "cannot read" -- split_case $noise_cases/split_none.txt

# ------------------------------------------------------------------------------
# Source sizing
# ------------------------------------------------------------------------------

sizing() {  # log
    tclsh benches/noise/source.tcl "$1" | sed -n 's/^source_sigma_uv = //p'
}
# 21.588 uVrms over 19,980 Hz is 152.73 nV/rtHz, and at 4 MHz s = 215.99 uV
sizing_good() {
    local sigma
    sigma=$(sizing $noise_cases/source_good.txt) || return 1
    awk -v sigma="$sigma" 'BEGIN { if (sigma + 0 != sigma || sigma < 215.98 || sigma > 216.00) exit 1; print "sigma " sigma " uV" }'
}
run_case noise_sizing_good pass --says "sigma 215.988" -- sizing_good
# twice the power gives sqrt(2) times the sigma
sizing_doubled() {
    local single double
    single=$(sizing $noise_cases/source_good.txt) || return 1
    double=$(sizing $noise_cases/source_doubled.txt) || return 1
    awk -v single="$single" -v double="$double" 'BEGIN {
        ratio = double / single
        printf "ratio %.6f\n", ratio
        if (ratio < 1.41420 || ratio > 1.41422) exit 1
    }'
}
run_case noise_sizing_doubled pass --says "ratio 1.4142" -- sizing_doubled
sizing_include() {
    tclsh benches/noise/source.tcl $noise_cases/source_good.txt "$noise_tmp/source.inc" >/dev/null || return 1
    grep -E '^\.param noise_(sigma|density) = ' "$noise_tmp/source.inc"
}
run_case noise_sizing_include pass --says ".param noise_sigma = 0.000215988" -- sizing_include
run_case noise_sizing_top pass --says "source_sigma_uv" -- tclsh benches/noise/source.tcl $noise_cases/source_top.txt
for bad in missing:"found 0" twice:"found 2" garbled:"is not a noise voltage" zero:"is not a noise voltage" \
           negative:"is not a noise voltage" nan:"is not a noise voltage" past_top:"is not a noise voltage"; do
    run_case "noise_sizing_${bad%%:*}" fail --says "${bad#*:}" -- \
        tclsh benches/noise/source.tcl "$noise_cases/source_${bad%%:*}.txt" "$noise_tmp/bad_${bad%%:*}.inc"
done
run_case noise_sizing_no_log fail --says "cannot read" -- tclsh benches/noise/source.tcl $noise_cases/source_none.txt
# a failed sizing leaves no include behind
sizing_no_include() {
    rm -f "$noise_tmp/left.inc"
    tclsh benches/noise/source.tcl $noise_cases/source_garbled.txt "$noise_tmp/left.inc"
    [ ! -e "$noise_tmp/left.inc" ] && echo "no include written"
}
run_case noise_sizing_no_include pass --says "no include written" -- sizing_no_include

# ------------------------------------------------------------------------------
# Static analysis on synthetic records
# ------------------------------------------------------------------------------

static_files() {  # folder args...
    local folder=$1
    shift
    python3 tests/cases/noise/records.py --out "$folder" "$@"
}
static_run() {  # folder args...
    local folder=$1
    shift
    python3 benches/noise/static.py --record "$folder/record.txt" --transfer "$folder/transfer.txt" \
        --source "$folder/source.inc" "$@"
}
ratio_of() {  # folder
    static_run "$1" | sed -n 's/^static_ratio_db = //p'
}
static_files "$noise_tmp/good" >/dev/null 2>&1
static_files "$noise_tmp/doubled" --scale 1.4142135623731 >/dev/null 2>&1

# the one-pole record of seed 20 reads within its scatter of the source
static_good() {
    local out ratio scatter
    out=$(static_run "$noise_tmp/good") || return 1
    echo "$out"
    ratio=$(echo "$out" | sed -n 's/^static_ratio_db = //p')
    scatter=$(echo "$out" | sed -n 's/^static_scatter_db = //p')
    awk -v ratio="$ratio" -v scatter="$scatter" 'BEGIN {
        if (ratio + 0 != ratio || scatter + 0 != scatter || scatter <= 0) exit 1
        if (ratio < -3 * scatter || ratio > 3 * scatter) exit 1
        print "within three scatters"
    }'
}
run_case noise_static_good pass --says "within three scatters" -- static_good
# the same draws at twice the power read exactly 3.01 dB higher
static_doubled() {
    local good doubled
    good=$(ratio_of "$noise_tmp/good") || return 1
    doubled=$(ratio_of "$noise_tmp/doubled") || return 1
    awk -v good="$good" -v doubled="$doubled" 'BEGIN {
        step = doubled - good
        printf "step %.4f dB\n", step
        if (step < 3.0093 || step > 3.0113) exit 1
    }'
}
run_case noise_static_doubled pass --says "step 3.010" -- static_doubled
run_case noise_static_scatter pass --says "static_scatter_db = 0.3866" -- static_run "$noise_tmp/good"
run_case noise_static_bins pass --says "static_bins = 312" -- static_run "$noise_tmp/good"

# damaged inputs, each from the good files
static_damaged() {  # name file edit
    local folder=$noise_tmp/damaged_$1
    rm -rf "$folder"
    cp -r "$noise_tmp/good" "$folder"
    case $3 in
        short)    head -n 700 "$noise_tmp/good/$2" >"$folder/$2" ;;
        garble)   sed -i '100s/e-/x-/' "$folder/$2" ;;
        column)   sed -i '100s/ [^ ]* *$//' "$folder/$2" ;;
        jitter)   awk 'BEGIN { OFMT = CONVFMT = "%.10e" } NR == 5000 { $1 += 1e-9; $3 = $1 } { print }' \
                      "$noise_tmp/good/$2" >"$folder/$2" ;;
        nan)      sed -i '200s/^ \(\S*\) \S*/ \1 nan/' "$folder/$2" ;;
        shift)    awk '{ $1 = $1 * 1.001; print }' "$noise_tmp/good/$2" >"$folder/$2" ;;
        drop)     sed -i '/noise_density/d' "$folder/$2" ;;
        remove)   rm -f "$folder/$2" ;;
    esac
    static_run "$folder"
}
run_case noise_static_short fail --says "65536 are needed" -- static_damaged short record.txt short
run_case noise_static_transfer_short fail --says "transfer holds 700 points" -- \
    static_damaged transfer_short transfer.txt short
run_case noise_static_garbled fail --says "unparsed line" -- static_damaged garbled record.txt garble
run_case noise_static_column fail --says "expected 4 columns" -- static_damaged column record.txt column
run_case noise_static_jitter fail --says "not read once a clock" -- static_damaged jitter record.txt jitter
run_case noise_static_nan fail --says "not finite" -- static_damaged nan record.txt nan
run_case noise_static_grid fail --says "not those of the grid" -- static_damaged grid transfer.txt shift
run_case noise_static_no_density fail --says "expected one .param noise_density, found 0" -- \
    static_damaged no_density source.inc drop
run_case noise_static_no_record fail --says "cannot read" -- static_damaged no_record record.txt remove

# ------------------------------------------------------------------------------
# Noise bench on the extracted integrator against the hand figures
# ------------------------------------------------------------------------------

hand_case() {  # noise_lines
    tclsh benches/noise/hand.tcl "$1" $noise_cases/hand_ota_good.txt tt 27
}
run_case noise_hand_good pass --says "PASS hand: tt" -- hand_case $noise_cases/hand_noise_good.txt
for case in res_past_high:fail res_within_high:pass res_past_low:fail res_within_low:pass \
            ota_past_high:fail ota_within_high:pass ota_past_low:fail ota_within_low:pass; do
    run_case "noise_hand_${case%%:*}" "${case#*:}" -- hand_case "$noise_cases/hand_${case%%:*}.txt"
done
run_case noise_hand_garbled fail --says "is not a noise voltage: 5.69x11" -- hand_case $noise_cases/hand_garbled.txt
run_case noise_hand_missing fail --says "tap_uv at tt is missing" -- hand_case $noise_cases/hand_missing.txt
run_case noise_hand_twice fail --says "found 2" -- hand_case $noise_cases/hand_twice.txt
run_case noise_hand_no_corner fail --says "found 0" -- \
    tclsh benches/noise/hand.tcl $noise_cases/hand_noise_good.txt $noise_cases/hand_ota_good.txt ss_rclow 27

# the resistors against 4kTR and the OTA against ota_noise, at tt (R6)
noise_hand_extracted() {
    signoff sim signoff/integrator.toml noise --corner tt --out build/signoff/test_noise >"$noise_tmp/noise.txt" 2>&1 \
        || return 2
    signoff sim signoff/integrator.toml ota_noise --corner tt --out build/signoff/test_ota_noise \
        >"$noise_tmp/ota_noise.txt" 2>&1 || return 2
    tclsh benches/noise/hand.tcl "$noise_tmp/noise.txt" "$noise_tmp/ota_noise.txt" tt 27
}
run_case noise_hand_extracted pass --says "PASS hand: tt" -- noise_hand_extracted

# ------------------------------------------------------------------------------
# trrandom repeats under one seed (R16)
# ------------------------------------------------------------------------------

# The static deck runs twice on the extracted integrator with one record of
# 1024 clocks; the drawn values and the output must be the same in both.
static_repeat() {
    local run
    for run in 1 2; do
        signoff sim signoff/integrator.toml noise_static --corner tt -D static_records=1 -D static_points=1024 \
            --out "build/signoff/test_repeat$run" >"$noise_tmp/repeat$run.txt" 2>&1 || return 2
        cp "build/signoff/test_repeat$run/spec/noise_static/tt/record.txt" "$noise_tmp/record$run.txt" || return 2
    done
    [ "$(wc -l <"$noise_tmp/record1.txt")" -ge 1024 ] || { echo "short record"; return 1; }
    cmp "$noise_tmp/record1.txt" "$noise_tmp/record2.txt" || return 1
    echo "record unchanged over $(wc -l <"$noise_tmp/record1.txt") clocks"
}
run_case noise_static_repeat pass --says "record unchanged" -- static_repeat
