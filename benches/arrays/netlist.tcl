# ------------------------------------------------------------------------------
# netlist.tcl : kit device counts of an extracted array
# ------------------------------------------------------------------------------

# Prints, for the one subcircuit of the file, the kit resistors and MiM tiles,
# the device lines that carry a multiplier, and the resistors between two
# ports that run from a port ending in 1 to one ending in 0, the reverse of
# the tiler's order.

source [file join [file dirname [info script]] .. passives passives.tcl]
source [file join [file dirname [info script]] .. lib netlist.tcl]

if {[llength $argv] != 2} {
    passives::fail "usage: tclsh netlist.tcl NETLIST CELL"
}
lassign $argv path cell
if {[catch {netlist::lines $path} joined]} {
    passives::fail $joined
}

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

set ports ""
set inside 0
set seen 0
set body {}
foreach line $joined {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
        if {$inside} {
            passives::fail "$path: .subckt $name inside another subcircuit"
        }
        if {$name eq $cell} {
            incr seen
            set inside 1
            set ports $rest
        }
        continue
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 0
        continue
    }
    if {$inside} {
        lappend body $line
    }
}
if {$seen != 1} {
    passives::fail "$path: expected one subcircuit $cell, found $seen"
}
if {$inside} {
    passives::fail "$path: subcircuit $cell has no .ends"
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set resistors 0
set tiles 0
set multipliers 0
set reversed 0
foreach line $body {
    set line [string trim $line]
    if {$line eq "" || [string match "\\**" $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index $line 0]]
    # wiring capacitors, and the substrate tie that the extraction adds
    if {$kind in {c r} && [llength $words] == 4} {
        continue
    }
    if {$kind ne "x"} {
        passives::fail "$path: unexpected line in $cell: $line"
    }
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
    if {$model eq ""} {
        passives::fail "$path: no kit model on: $line"
    }
    if {[lsearch -regexp -nocase $words {^(m|mult)=}] >= 0} {
        incr multipliers
    }
    switch -glob -- $model {
        sky130_fd_pr__res_xhigh_po* {
            if {[llength $words] < 5} {
                passives::fail "$path: a resistor needs two ends and a substrate: $line"
            }
            incr resistors
            lassign $words - first second
            if {$first in $ports && $second in $ports
                    && [string index $first end] eq "1" && [string index $second end] eq "0"} {
                incr reversed
            }
        }
        sky130_fd_pr__cap_mim_m3_1 {
            incr tiles
        }
        default {
            passives::fail "$path: unexpected device $model in $cell"
        }
    }
}
if {$resistors + $tiles == 0} {
    passives::fail "$path: no kit passive in $cell"
}

puts "${cell}_resistors = $resistors"
puts "${cell}_tiles = $tiles"
puts "${cell}_multipliers = $multipliers"
puts "${cell}_reversed = $reversed"
