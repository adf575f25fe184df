# ------------------------------------------------------------------------------
# scale.tcl : copy of a netlist with some pair widths scaled
# ------------------------------------------------------------------------------

# Usage: tclsh scale.tcl IN OUT FACTOR SUBCKT ...
# Scales w= of the devices a and b (not the dummies) of each named pair.

source [file join [file dirname [info script]] .. passives passives.tcl]
interp alias {} fail {} passives::fail

if {[llength $argv] < 4} {
    fail "usage: tclsh scale.tcl IN OUT FACTOR SUBCKT ..."
}
set subckts [lassign $argv in out factor]
if {![string is double -strict $factor] || $factor <= 0} {
    fail "factor must be a positive number, found '$factor'"
}
if {[catch {open $in} channel]} {
    fail "cannot read $in"
}
set lines [split [read $channel] "\n"]
close $channel

# ------------------------------------------------------------------------------
# Edit
# ------------------------------------------------------------------------------

set inside ""
array set scaled {}
foreach name $subckts {
    set scaled($name) 0
}
set result {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set inside [expr {$name in $subckts ? $name : ""}]
        if {$inside ne "" && [info exists seen($name)]} {
            fail "$in: subcircuit $name is defined twice"
        }
        set seen($name) 1
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set inside ""
    } elseif {$inside ne "" && [regexp {^x[ab]_\d+\s} $line]} {
        if {![regexp {(\s)w=(\S+)} $line -> space width] || ![string is double -strict $width]} {
            fail "$in: no width on: $line"
        }
        set new [format %.4g [expr {$width * $factor}]]
        regsub {\sw=\S+} $line " w=$new" line
        incr scaled($inside)
    }
    lappend result $line
}
foreach name $subckts {
    if {![info exists seen($name)]} {
        fail "$in: no subcircuit $name"
    }
    if {$scaled($name) == 0} {
        fail "$in: subcircuit $name holds no device a or b"
    }
}

set channel [open $out w]
puts -nonewline $channel [join $result "\n"]
close $channel
foreach name $subckts {
    puts "scaled $scaled($name) devices of $name by $factor"
}
