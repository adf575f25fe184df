# ------------------------------------------------------------------------------
# instances.tcl : kit devices under a subcircuit, flattened
# ------------------------------------------------------------------------------

# Usage: tclsh instances.tcl NETLIST TOP [EXTRA CAP]
# Prints the transistors, kit resistors and MiM tiles under TOP. With EXTRA
# and CAP it fails when the transistors plus EXTRA exceed CAP.

source [file join [file dirname [info script]] .. passives passives.tcl]
interp alias {} fail {} passives::fail

if {[llength $argv] != 2 && [llength $argv] != 4} {
    fail "usage: tclsh instances.tcl NETLIST TOP \[EXTRA CAP\]"
}
lassign $argv path top extra cap
if {[llength $argv] == 4} {
    foreach {name value} [list EXTRA $extra CAP $cap] {
        if {![string is entier -strict $value] || $value < 0} {
            fail "$name must be a whole number, found '$value'"
        }
    }
}
if {[catch {open $path} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel

# continuation lines join the line above
regsub -all {\n[ \t]*\+} $text " " text
set lines [split $text "\n"]

# ------------------------------------------------------------------------------
# Subcircuits and their instance lines
# ------------------------------------------------------------------------------

set inside ""
foreach line $lines {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        if {$inside ne ""} {
            fail "$path: .subckt $name inside $inside"
        }
        if {[info exists body($name)]} {
            fail "$path: subcircuit $name is defined twice"
        }
        set inside $name
        set body($name) {}
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set inside ""
    } elseif {$inside ne "" && [regexp -nocase {^x} $line]} {
        lappend body($inside) $line
    }
}
if {$inside ne ""} {
    fail "$path: subcircuit $inside has no .ends"
}
if {![info exists body($top)]} {
    fail "$path: no subcircuit $top"
}

# kit devices of a subcircuit: transistors, resistors, tiles
proc devices {name stack} {
    global body path
    if {$name in $stack} {
        fail "$path: $name instantiates itself through [join $stack { > }]"
    }
    set total {0 0 0}
    foreach line $body($name) {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {$model ne ""} {
            if {[lsearch -regexp -nocase $words {^(m|mult)=}] >= 0} {
                fail "$path: multiplier on a kit device: $line"
            }
            switch -glob -- $model {
                *fet_01v8*       { lset total 0 [expr {[lindex $total 0] + 1}] }
                *res_xhigh_po*   { lset total 1 [expr {[lindex $total 1] + 1}] }
                *cap_mim*        { lset total 2 [expr {[lindex $total 2] + 1}] }
                default          { fail "$path: unexpected kit device $model" }
            }
            continue
        }
        set cell [lindex [lsearch -all -inline -not -regexp $words {=}] end]
        if {[lsearch -regexp -nocase $words {^(m|mult)=}] >= 0} {
            fail "$path: multiplier on the subcircuit $cell, which ngspice can drop: $line"
        }
        if {![info exists body($cell)]} {
            fail "$path: $name uses $cell, which is not defined"
        }
        set inner [devices $cell [concat $stack $name]]
        foreach index {0 1 2} {
            lset total $index [expr {[lindex $total $index] + [lindex $inner $index]}]
        }
    }
    return $total
}

lassign [devices $top {}] transistors resistors tiles
puts "${top}_transistors = $transistors"
puts "${top}_resistors = $resistors"
puts "${top}_tiles = $tiles"
if {[llength $argv] == 4} {
    set total [expr {$transistors + $extra}]
    puts "${top}_with_extra = $total"
    if {$total > $cap} {
        fail "$top: $transistors transistors and $extra more make $total, above the cap of $cap"
    }
    puts "instances: $total transistors within the cap of $cap"
}
