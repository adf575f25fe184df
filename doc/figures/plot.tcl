# ------------------------------------------------------------------------------
# plot.tcl : SVG pictures of the modulator tables
# ------------------------------------------------------------------------------
# usage: tclsh doc/figures/plot.tcl spectrum|level TABLE SVG

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] != 3 || [lindex $argv 0] ni {spectrum level}} {
    fail "usage: plot.tcl spectrum|level TABLE SVG"
}
lassign $argv mode table svg

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# A decimal number only: Tcl would also take NaN, Inf and hexadecimal.
proc is_number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

proc header {name} {
    global headers table
    set count [llength [dict get $headers $name]]
    if {$count == 0} {
        fail "$table holds no '# $name = ' line"
    }
    if {$count > 1} {
        fail "$table holds $count '# $name = ' lines"
    }
    return [lindex [dict get $headers $name] 0]
}

proc number_header {name} {
    global table
    set text [header $name]
    if {![is_number $text]} {
        fail "$name is not a number in $table: '$text'"
    }
    return $text
}

if {[catch {open $table} channel]} {
    fail "cannot read $table"
}
fconfigure $channel -encoding utf-8
if {[catch {read $channel} text]} {
    close $channel
    fail "cannot read $table"
}
close $channel

if {$mode eq "spectrum"} {
    set required {points fs_hz tone_hz floor_uv floor_dbfs run}
    set columns {frequency_hz bins mean_dbfs peak_dbfs}
} else {
    set required {run}
    set columns {level_dbfs sndr_db model_sndr_db x1_peak x2_peak x3_peak}
}
set headers [dict create]
foreach name $required {
    dict set headers $name {}
}

# rows
set rows {}
set number 0
foreach line [split $text \n] {
    incr number
    if {[regexp {^\s*#} $line]} {
        if {[regexp {^\s*#\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]
                && [dict exists $headers $name]} {
            dict lappend headers $name $value
        }
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {[llength $fields] != [llength $columns]} {
        fail "$table line $number: [llength $fields] fields, not [llength $columns]"
    }
    foreach field $fields column $columns {
        if {$column eq "model_sndr_db" && $field eq "-"} {
            continue
        }
        if {![is_number $field]} {
            fail "$table line $number: $column '$field' is not a number"
        }
    }
    if {$mode eq "spectrum"} {
        lassign $fields frequency bins
        if {$frequency <= 0} {
            fail "$table line $number: frequency_hz $frequency is not positive"
        }
        if {![regexp {^\d+$} $bins] || $bins < 1} {
            fail "$table line $number: bins '$bins' is not a whole number of 1 or more"
        }
    }
    set abscissa [lindex $fields 0]
    if {[llength $rows] > 0 && $abscissa <= [lindex $rows end 0]} {
        fail "$table line $number: [lindex $columns 0] $abscissa does not rise above\
              [lindex $rows end 0]"
    }
    lappend rows $fields
}

# header lines
if {$mode eq "spectrum"} {
    set points [number_header points]
    if {![regexp {^\d+$} $points] || $points < 1} {
        fail "points is not a positive whole number in $table: '$points'"
    }
    foreach name {fs_hz tone_hz floor_uv floor_dbfs} {
        set $name [number_header $name]
    }
}
set run [header run]
if {$run eq ""} {
    fail "the run line of $table is empty"
}

if {[llength $rows] < 2} {
    fail "$table needs at least 2 data rows, not [llength $rows]"
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# plot area in px
set width  640
set height 400
set left   72
set right  616
set top    20
set bottom 320

proc px {value} {
    set text [format %.1f $value]
    if {$text eq "-0.0"} {
        set text 0.0
    }
    return $text
}

proc escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

proc floor_to {value step} {
    return [expr {$step * floor(double($value) / $step)}]
}

proc ceil_to {value step} {
    return [expr {$step * ceil(double($value) / $step)}]
}

proc x_linear {value} {
    global left right x_low x_high
    return [px [expr {$left + ($right - $left) * ($value - $x_low) / ($x_high - $x_low)}]]
}

proc x_log {value} {
    global left right x_low x_high
    set span [expr {log10($x_high) - log10($x_low)}]
    return [px [expr {$left + ($right - $left) * (log10($value) - log10($x_low)) / $span}]]
}

proc y_linear {value} {
    global top bottom y_low y_high
    return [px [expr {$bottom - ($bottom - $top) * ($value - $y_low) / ($y_high - $y_low)}]]
}

proc number_label {value} {
    set text [format %.0f $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc frequency_label {exponent} {
    if {$exponent < 0} {
        return "[format %g [expr {10.0 ** $exponent}]] Hz"
    }
    set group [expr {min($exponent / 3, 3)}]
    set mantissa [expr {10 ** ($exponent - 3 * $group)}]
    return "$mantissa [lindex {Hz kHz MHz GHz} $group]"
}

proc element {line} {
    global body
    append body $line \n
}

proc label {x y anchor text {extra ""}} {
    element "<text x=\"[px $x]\" y=\"[px $y]\" text-anchor=\"$anchor\"$extra>[escape $text]</text>"
}

proc polyline {points style} {
    element "<polyline fill=\"none\" $style points=\"[join $points { }]\"/>"
}

# grid lines, tick labels, frame and axis titles
proc axes {x_ticks y_ticks x_title y_title} {
    global left right top bottom
    element "<g stroke=\"#d8d8d8\" stroke-width=\"0.5\">"
    foreach {x text} $x_ticks {
        element "<line x1=\"$x\" y1=\"[px $top]\" x2=\"$x\" y2=\"[px $bottom]\"/>"
    }
    foreach {y text} $y_ticks {
        element "<line x1=\"[px $left]\" y1=\"$y\" x2=\"[px $right]\" y2=\"$y\"/>"
    }
    element "</g>"
    element "<rect x=\"[px $left]\" y=\"[px $top]\" width=\"[px [expr {$right - $left}]]\"\
             height=\"[px [expr {$bottom - $top}]]\" fill=\"none\" stroke=\"#000000\" stroke-width=\"0.8\"/>"
    foreach {x text} $x_ticks {
        label $x [expr {$bottom + 14}] middle $text
    }
    foreach {y text} $y_ticks {
        label [expr {$left - 5}] [expr {$y + 4}] end $text
    }
    label [expr {($left + $right) / 2.0}] [expr {$bottom + 32}] middle $x_title
    set y_middle [px [expr {($top + $bottom) / 2.0}]]
    label 20 $y_middle middle $y_title " transform=\"rotate(-90 20.0 $y_middle)\""
}

proc linear_ticks {low high step scale} {
    set ticks {}
    for {set value [ceil_to $low $step]} {$value <= $high + 1e-9} {set value [expr {$value + $step}]} {
        lappend ticks [$scale $value] [number_label $value]
    }
    return $ticks
}

set body ""
set blue "#1f4e9a"
set red  "#b03a2e"
set gray "#555555"

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

if {$mode eq "spectrum"} {
    set title "Output spectrum, mean level per row"
    set band_edge 20e3

    set x_low  [lindex $rows 0 0]
    set x_high [lindex $rows end 0]
    set means [lmap row $rows {lindex $row 2}]
    set y_low  [floor_to [expr {min($floor_dbfs - 20, [tcl::mathfunc::min {*}$means])}] 20]
    set y_high [expr {max(0, [ceil_to [tcl::mathfunc::max $floor_dbfs {*}$means] 20])}]

    # decades inside the rows, with a little slack for rounding of log10
    set x_ticks {}
    set first [expr {int(ceil(log10($x_low) - 1e-9))}]
    set last  [expr {int(floor(log10($x_high) + 1e-9))}]
    for {set exponent $first} {$exponent <= $last} {incr exponent} {
        lappend x_ticks [x_log [expr {10.0 ** $exponent}]] [frequency_label $exponent]
    }
    axes $x_ticks [linear_ticks $y_low $y_high 20 y_linear] "frequency" "level (dBFS)"

    set points {}
    foreach row $rows {
        lappend points "[x_log [lindex $row 0]],[y_linear [lindex $row 2]]"
    }
    polyline $points "stroke=\"$blue\" stroke-width=\"1\""

    # band edge, drawn only when the rows reach it
    if {$band_edge >= $x_low && $band_edge <= $x_high} {
        set x [x_log $band_edge]
        element "<line id=\"band_edge\" x1=\"$x\" y1=\"[px $top]\" x2=\"$x\" y2=\"[px $bottom]\"\
                 stroke=\"$gray\" stroke-width=\"1\" stroke-dasharray=\"5,3\"/>"
        label [expr {$x + 4}] [expr {$top + 14}] start "band edge, 20 kHz"
    }

    set y [y_linear $floor_dbfs]
    element "<line id=\"floor\" x1=\"[px $left]\" y1=\"$y\" x2=\"[px $right]\" y2=\"$y\"\
             stroke=\"$red\" stroke-width=\"1\" stroke-dasharray=\"5,3\"/>"
    label [expr {$left + 6}] [expr {$y + 14}] start "thermal floor, $floor_uv uVrms in band" \
        " fill=\"$red\""
}

# ------------------------------------------------------------------------------
# SNDR against input level
# ------------------------------------------------------------------------------

if {$mode eq "level"} {
    set title "SNDR against input level"

    set levels [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {lindex $row 1}]
    foreach row $rows {
        if {[lindex $row 2] ne "-"} {
            lappend values [lindex $row 2]
        }
    }
    set x_low  [floor_to [lindex $levels 0] 10]
    set x_high [expr {max(0, [ceil_to [lindex $levels end] 10])}]

    # Negative SNDR at the lowest levels moves the bottom below 0 dB, so no
    # point falls outside the frame.
    set y_low  [expr {min(0, [floor_to [tcl::mathfunc::min {*}$values] 10])}]
    set y_high [expr {max(100, [ceil_to [tcl::mathfunc::max {*}$values] 10])}]

    set x_step [expr {$x_high - $x_low > 120 ? 20 : 10}]
    set y_step [expr {$y_high - $y_low > 120 ? 20 : 10}]
    axes [linear_ticks $x_low $x_high $x_step x_linear] [linear_ticks $y_low $y_high $y_step y_linear] \
        "input level (dBFS)" "SNDR (dB)"

    # model, broken where it was not run
    set runs {}
    set points {}
    foreach row $rows {
        if {[lindex $row 2] eq "-"} {
            if {[llength $points] > 0} {
                lappend runs $points
            }
            set points {}
            continue
        }
        lappend points "[x_linear [lindex $row 0]],[y_linear [lindex $row 2]]"
    }
    if {[llength $points] > 0} {
        lappend runs $points
    }
    foreach points $runs {
        if {[llength $points] > 1} {
            polyline $points "stroke=\"$red\" stroke-width=\"1.2\" stroke-dasharray=\"5,3\""
        }
    }

    # bench
    set points {}
    foreach row $rows {
        lappend points "[x_linear [lindex $row 0]],[y_linear [lindex $row 1]]"
    }
    polyline $points "stroke=\"$blue\" stroke-width=\"1.2\""
    element "<g fill=\"$blue\">"
    foreach point $points {
        lassign [split $point ,] x y
        element "<circle cx=\"$x\" cy=\"$y\" r=\"2.5\"/>"
    }
    element "</g>"

    # Model points are rings on top of the bench dots, so a lone model value
    # between gaps stays visible.
    element "<g fill=\"none\" stroke=\"$red\" stroke-width=\"1\">"
    foreach point [concat {*}$runs] {
        lassign [split $point ,] x y
        element "<circle cx=\"$x\" cy=\"$y\" r=\"3.5\"/>"
    }
    element "</g>"

    # legend, top left where the curve stays low
    set x [expr {$left + 12}]
    set y [expr {$top + 16}]
    element "<line x1=\"[px $x]\" y1=\"[px $y]\" x2=\"[px [expr {$x + 24}]]\" y2=\"[px $y]\"\
             stroke=\"$blue\" stroke-width=\"1.2\"/>"
    element "<circle cx=\"[px [expr {$x + 12}]]\" cy=\"[px $y]\" r=\"2.5\" fill=\"$blue\"/>"
    label [expr {$x + 30}] [expr {$y + 4}] start "bench"
    if {[llength $runs] > 0} {
        set y [expr {$y + 16}]
        element "<line x1=\"[px $x]\" y1=\"[px $y]\" x2=\"[px [expr {$x + 24}]]\" y2=\"[px $y]\"\
                 stroke=\"$red\" stroke-width=\"1.2\" stroke-dasharray=\"5,3\"/>"
        element "<circle cx=\"[px [expr {$x + 12}]]\" cy=\"[px $y]\" r=\"3.5\" fill=\"none\"\
                 stroke=\"$red\" stroke-width=\"1\"/>"
        label [expr {$x + 30}] [expr {$y + 4}] start "model"
    }
}

# ------------------------------------------------------------------------------
# SVG file
# ------------------------------------------------------------------------------

# A long run line is squeezed to the plot width rather than cut off.
set caption " font-size=\"9\" fill=\"$gray\""
if {[string length $run] > 100} {
    append caption " textLength=\"[px [expr {$right - $left}]]\" lengthAdjust=\"spacingAndGlyphs\""
}
label $left [expr {$height - 12}] start $run $caption

# A double hyphen ends an XML comment early, so it is split in the path.
regsub -all -- {-(?=-)} $table {- } source
set document "<!-- written by doc/figures/plot.tcl from $source -->\n"
append document "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\"\
                 width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\"\
                 font-family=\"sans-serif\" font-size=\"11\">\n"
append document "<title>[escape $title]</title>\n"
append document "<desc>[escape $run]</desc>\n"
append document "<rect width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>\n"
append document $body
append document "</svg>\n"

if {[catch {open $svg w} channel]} {
    fail "cannot write $svg"
}
fconfigure $channel -encoding utf-8 -translation lf
if {[catch {puts -nonewline $channel $document; close $channel}]} {
    catch {close $channel}
    file delete -force $svg
    fail "cannot write $svg"
}
