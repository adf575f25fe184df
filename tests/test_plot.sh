# ------------------------------------------------------------------------------
# test_plot.sh : SVG pictures of the spectrum and level tables
# ------------------------------------------------------------------------------

plot_tmp=$TEST_TMP/plot
plot_cases=tests/cases/plot
mkdir -p "$plot_tmp"
rm -f "$plot_tmp"/*.svg

plot() {  # mode table svg
    tclsh doc/figures/plot.tcl "$1" "$plot_cases/$2" "$plot_tmp/$3"
}

# a refused table must leave no picture behind
plot_refused() {  # mode table
    local svg=$plot_tmp/refused.svg status
    rm -f "$svg"
    tclsh doc/figures/plot.tcl "$1" "$plot_cases/$2" "$svg"
    status=$?
    if [ -e "$svg" ]; then
        echo "an SVG was written after the error"
        return 0
    fi
    return $status
}

svg_holds() {  # svg texts...
    local svg=$plot_tmp/$1 text missing=0
    shift
    for text in "$@"; do
        grep -qF -- "$text" "$svg" || { echo "$svg lacks '$text'"; missing=1; }
    done
    return $missing
}

well_formed() {  # svg
    python3 -c "import sys, xml.etree.ElementTree as tree; tree.parse(sys.argv[1]); print('parsed')" "$plot_tmp/$1"
}

floor_pixel() {  # svg expected_px
    local y
    y=$(sed -n 's/.*<line id="floor"[^>]* y1="\([-0-9.]*\)".*/\1/p' "$plot_tmp/$1")
    echo "floor line at y = ${y:-none} px, expected $2 px"
    [ "$y" = "$2" ]
}

model_lines() {  # svg expected
    local count
    count=$(grep -c '<polyline[^>]*stroke-dasharray' "$plot_tmp/$1")
    echo "$count dashed model lines, expected $2"
    [ "$count" -eq "$2" ]
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

run_case plot_spectrum_good pass -- plot spectrum spectrum_good.txt spectrum.svg
run_case plot_spectrum_drawn pass -- svg_holds spectrum.svg \
    "<!-- written by doc/figures/plot.tcl from $plot_cases/spectrum_good.txt -->" \
    '<polyline' 'band edge, 20 kHz' 'thermal floor, 8.82 uVrms in band' '1 kHz</text>' '1 MHz</text>' \
    '<desc>bash benches/modulator/run.sh full none, corner tt, commit 0000000</desc>'
run_case plot_spectrum_well_formed pass --says parsed -- well_formed spectrum.svg
run_case plot_spectrum_repeatable pass -- \
    bash -c "tclsh doc/figures/plot.tcl spectrum $plot_cases/spectrum_good.txt $plot_tmp/again.svg && \
             cmp $plot_tmp/spectrum.svg $plot_tmp/again.svg"

# The plot spans y = 20 px (0 dBFS) to 320 px. With the floor at -142.345 dBFS
# and no mean below -162.345, the bottom is -180 dBFS, so the floor lies at
# 20 + 300 * 142.345 / 180 = 257.2 px. A mean of -185.3 moves the bottom to
# -200 dBFS and the floor to 20 + 300 * 142.345 / 200 = 233.5 px.
run_case plot_spectrum_floor_pixel pass -- floor_pixel spectrum.svg 257.2
run_case plot_spectrum_deep pass -- plot spectrum spectrum_deep.txt deep.svg
run_case plot_spectrum_deep_floor_pixel pass -- floor_pixel deep.svg 233.5

run_case plot_spectrum_no_table fail --says "cannot read" -- plot_refused spectrum none.txt
run_case plot_spectrum_garbled fail --says "line 15: 3 fields, not 4" -- plot_refused spectrum spectrum_garbled.txt
run_case plot_spectrum_not_number fail --says "mean_dbfs '-118.4O' is not a number" -- \
    plot_refused spectrum spectrum_not_number.txt
run_case plot_spectrum_falling fail --says "frequency_hz 10097.65625 does not rise above 20019.53125" -- \
    plot_refused spectrum spectrum_falling.txt
run_case plot_spectrum_no_floor fail --says "holds no '# floor_dbfs = ' line" -- \
    plot_refused spectrum spectrum_no_floor.txt
run_case plot_spectrum_run_twice fail --says "holds 2 '# run = ' lines" -- plot_refused spectrum spectrum_run_twice.txt
run_case plot_spectrum_one_row fail --says "needs at least 2 data rows, not 1" -- \
    plot_refused spectrum spectrum_one_row.txt

# ------------------------------------------------------------------------------
# SNDR against input level
# ------------------------------------------------------------------------------

run_case plot_level_good pass -- plot level level_good.txt level.svg
run_case plot_level_drawn pass -- svg_holds level.svg '<polyline' '<circle' 'stroke-dasharray' \
    '>bench</text>' '>model</text>' '&gt; sweep.log &amp;&amp; model/spectrum.py, corner tt'
run_case plot_level_well_formed pass --says parsed -- well_formed level.svg
run_case plot_level_model_line pass -- model_lines level.svg 1
run_case plot_level_model_gaps pass -- plot level level_model_gaps.txt gaps.svg
run_case plot_level_gaps_drawn pass -- svg_holds gaps.svg '>model</text>' 'r="3.5"'
run_case plot_level_gaps_broken pass -- model_lines gaps.svg 1
run_case plot_level_falling fail --says "level_dbfs -26.0 does not rise above -20.0" -- \
    plot_refused level level_falling.txt
run_case plot_level_spectrum_table fail --says "4 fields, not 6" -- plot_refused level spectrum_good.txt

# ------------------------------------------------------------------------------
# Command line and output
# ------------------------------------------------------------------------------

run_case plot_wrong_mode fail --says "usage: plot.tcl spectrum|level TABLE SVG" -- \
    plot_refused histogram spectrum_good.txt
run_case plot_missing_argument fail --says "usage: plot.tcl spectrum|level TABLE SVG" -- \
    tclsh doc/figures/plot.tcl spectrum "$plot_cases/spectrum_good.txt"
run_case plot_unwritable fail --says "cannot write" -- plot spectrum spectrum_good.txt no_folder/spectrum.svg
