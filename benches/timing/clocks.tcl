# ------------------------------------------------------------------------------
# clocks.tcl : integrator outputs at the clock instants
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "clocks.tcl: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh clocks.tcl WAVES PERIOD OFFSET COUNT"
}
lassign $argv path period offset count
if {![string is double -strict $period] || $period <= 0} {
    fail "period $period is not a positive time"
}
if {![string is double -strict $offset] || $offset < 0} {
    fail "offset $offset is not a time"
}
if {![string is entier -strict $count] || $count <= 0} {
    fail "count $count is not a positive integer"
}
if {![file isfile $path]} {
    fail "no waves $path"
}
set handle [open $path r]
set text [string trim [read $handle]]
close $handle

# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------

# wrdata with one time column and the vector names on the first line
set lines [split $text \n]
set header [regexp -all -inline {\S+} [lindex $lines 0]]
if {[lrange $header 0 2] ne {time output common}} {
    fail "$path: the first line is not a header of time, output and common"
}
set columns [llength $header]
set times {}
set outputs {}
set commons {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $columns} {
        fail "$path: line $number has [llength $fields] fields, not $columns"
    }
    foreach value $fields {
        if {![string is double -strict $value]} {
            fail "$path: line $number holds $value, not a number"
        }
    }
    lassign $fields time output common
    if {[llength $times] > 0 && $time < [lindex $times end]} {
        fail "$path: time goes back to $time on line $number"
    }
    lappend times $time
    lappend outputs $output
    lappend commons $common
}
if {[llength $times] < 2} {
    fail "$path: fewer than two time points"
}

# ------------------------------------------------------------------------------
# Clock instants
# ------------------------------------------------------------------------------

# Values between two points are interpolated linearly. The last instant may
# lie past the last point by ngspice's own rounding of the stop time.
set end [lindex $times end]
if {$offset + $period < [lindex $times 0]} {
    fail "$path: the waves start at [lindex $times 0], after the first clock"
}
set index 0
set rows {}
for {set k 1} {$k <= $count} {incr k} {
    set instant [expr {$offset + $k * $period}]
    if {$instant > $end} {
        if {$instant - $end > 1e-6 * $instant} {
            fail "$path: the waves end at $end, before clock $k at $instant"
        }
        set instant $end
    }
    while {[lindex $times [expr {$index + 1}]] < $instant} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set share [expr {$t1 > $t0 ? ($instant - $t0) / ($t1 - $t0) : 1.0}]
    set values {}
    foreach series [list $outputs $commons] {
        set v0 [lindex $series $index]
        set v1 [lindex $series [expr {$index + 1}]]
        lappend values [expr {$v0 + $share * ($v1 - $v0)}]
    }
    lappend rows [format "%d %.9e %.9e %.9e" $k [expr {$offset + $k * $period}] {*}$values]
}
puts [join $rows \n]
