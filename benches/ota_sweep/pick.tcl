# ------------------------------------------------------------------------------
# pick.tcl : named values from a figures file
# ------------------------------------------------------------------------------

# Usage: tclsh pick.tcl FIGURES NAME ...

source [file join [file dirname [info script]] .. passives passives.tcl]

if {[llength $argv] < 2} {
    passives::fail "usage: tclsh pick.tcl FIGURES NAME ..."
}
set names [lassign $argv path]
set figures [passives::read_figures $path]
set values {}
foreach name $names {
    if {![dict exists $figures $name]} {
        passives::fail "missing figure $name in $path"
    }
    lappend values [dict get $figures $name]
}
puts [join $values " "]
