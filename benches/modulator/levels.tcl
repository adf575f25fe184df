# ------------------------------------------------------------------------------
# levels.tcl : SNDR against input level from modulator runs
# ------------------------------------------------------------------------------

# Each run folder holds command.log (benches/modulator/run.sh) and
# compare.txt (benches/modulator/compare.py at the run's level). The dynamic
# range is the level, below 0 dBFS, at which a line of unit slope through the
# runs at -20 dBFS and below reaches 0 dB. The overload level is the lowest
# level above the SNDR peak at which the SNDR lies more than 6 dB below it.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Levels of the unit-slope fit and the overload drop
set linear_below -20.0
set overload_drop 6.0

if {[llength $argv] < 3} {
    fail "usage: tclsh levels.tcl TABLE RUN_TEXT RUN_FOLDER..."
}
set argv [lassign $argv table run_text]

# one figure of a file, exactly once
proc figure {path name} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^$name\\s*=\\s*(.*?)\\s*\$" $text]
    if {[llength $found] != 2} {
        fail "$path: expected one line of $name, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        fail "$path: $name is not a number: '$value'"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set rows {}
foreach folder $argv {
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    set log [file join $folder command.log]
    set row [list [figure $log level_dbfs] [figure $log sndr_db] \
                 [figure [file join $folder compare.txt] model_mean_db]]
    foreach name {x1_peak x2_peak x3_peak} {
        lappend row [figure $log $name]
    }
    lappend rows $row
}
set rows [lsort -real -index 0 $rows]
for {set index 1} {$index < [llength $rows]} {incr index} {
    if {[lindex $rows $index 0] == [lindex $rows $index-1 0]} {
        fail "two runs at [lindex $rows $index 0] dBFS"
    }
}
if {[llength $rows] < 2} {
    fail "one run gives no curve"
}

# ------------------------------------------------------------------------------
# Peak, dynamic range and overload level
# ------------------------------------------------------------------------------
set peak [lindex $rows 0]
foreach row $rows {
    if {[lindex $row 1] > [lindex $peak 1]} {
        set peak $row
    }
}
lassign $peak peak_level peak_sndr

set offsets {}
foreach row $rows {
    if {[lindex $row 0] <= $linear_below} {
        lappend offsets [expr {[lindex $row 1] - [lindex $row 0]}]
    }
}
if {[llength $offsets] < 2} {
    fail "fewer than two runs at $linear_below dBFS or below, so no dynamic range"
}
set range [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]

set overload ""
foreach row $rows {
    if {[lindex $row 0] > $peak_level && [lindex $row 1] < $peak_sndr - $overload_drop} {
        set overload [lindex $row 0]
        break
    }
}

puts [format "peak_sndr_db = %.3f" $peak_sndr]
puts [format "peak_level_dbfs = %.2f" $peak_level]
puts [format "dynamic_range_db = %.3f" $range]
if {$overload eq ""} {
    puts [format "overload_level = none up to %.2f dBFS" [lindex $rows end 0]]
} else {
    puts [format "overload_dbfs = %.2f" $overload]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
if {[catch {open $table w} channel]} {
    fail "cannot write $table"
}
puts $channel "# SNDR against input level, written by benches/modulator/levels.tcl"
puts $channel "# run = $run_text"
puts $channel [format "# peak_sndr_db = %.3f at %.2f dBFS" $peak_sndr $peak_level]
puts $channel [format "# dynamic_range_db = %.3f" $range]
puts $channel "# level_dbfs sndr_db model_sndr_db x1_peak x2_peak x3_peak"
foreach row $rows {
    puts $channel [format "%.2f %.3f %.3f %.4f %.4f %.4f" {*}$row]
}
close $channel
