# ------------------------------------------------------------------------------
# figures.tcl : named figures of one bench run from signoff sim
# ------------------------------------------------------------------------------

# Usage: tclsh figures.tcl LOG BENCH CORNER NAME ...
# Prints the values of the named figures, space separated, or fails.

source [file join [file dirname [info script]] .. passives passives.tcl]
interp alias {} fail {} passives::fail

if {[llength $argv] < 4} {
    fail "usage: tclsh figures.tcl LOG BENCH CORNER NAME ..."
}
set names [lassign $argv path bench corner]
if {[catch {open $path} channel]} {
    fail "cannot read $path"
}
set lines [split [read $channel] "\n"]
close $channel

set found [lsearch -all -inline -regexp $lines "^[string map {. \\.} $bench] $corner: "]
if {[llength $found] != 1} {
    fail "$path: expected one line for $bench at $corner, found [llength $found]"
}
set text [string range [lindex $found 0] [string length "$bench $corner: "] end]
set figures [dict create]
foreach item [split $text ,] {
    set item [string trim $item]
    if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $item -> name value]} {
        fail "$path: $bench at $corner: not a figure: '$item'"
    }
    dict set figures $name $value
}

set values {}
foreach name $names {
    if {![dict exists $figures $name]} {
        fail "$path: $bench at $corner has no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value != $value} {
        fail "$path: $bench at $corner: $name is not a number: $value"
    }
    lappend values $value
}
puts [join $values " "]
