# ------------------------------------------------------------------------------
# compare.tcl : clock-instant outputs of a run against a reference
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "compare.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh compare.tcl CLOCKS REFERENCE"
}

# rows of k, time, differential output and common mode
proc read_clocks {path} {
    if {![file isfile $path]} {
        fail "no clock file $path"
    }
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        fail "$path: no clocks"
    }
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$path: line $number has [llength $fields] fields, not 4"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                fail "$path: line $number holds $value, not a number"
            }
        }
        if {[lindex $fields 0] != $number} {
            fail "$path: line $number is clock [lindex $fields 0]"
        }
        lappend rows $fields
    }
    return $rows
}

lassign $argv run_path reference_path
set run       [read_clocks $run_path]
set reference [read_clocks $reference_path]
if {[llength $run] != [llength $reference]} {
    fail "$run_path holds [llength $run] clocks, $reference_path [llength $reference]"
}

# ------------------------------------------------------------------------------
# Largest differences
# ------------------------------------------------------------------------------

# The instants of both runs come from the same period and offset, so they
# agree to the last digit written; a picosecond allows for the format only.
set largest(diff) 0.0
set largest(common) 0.0
set at(diff) 1
set at(common) 1
foreach row $run other $reference {
    lassign $row k time diff common
    lassign $other - other_time other_diff other_common
    if {abs($time - $other_time) > 1e-12} {
        fail "clock $k is at $time in $run_path and at $other_time in $reference_path"
    }
    foreach name {diff common} value [list $diff $common] base [list $other_diff $other_common] {
        set error [expr {abs($value - $base)}]
        if {$error > $largest($name)} {
            set largest($name) $error
            set at($name) $k
        }
    }
}

puts "clocks [llength $run]"
puts [format "diff_mv %.4f clock %d" [expr {1e3 * $largest(diff)}] $at(diff)]
puts [format "common_mv %.4f clock %d" [expr {1e3 * $largest(common)}] $at(common)]
