# ------------------------------------------------------------------------------
# resistors.tcl : kit resistor noise and device classes of the integrator
# ------------------------------------------------------------------------------

# The body of the kit's res_xhigh_po is a resistor whose value depends on its
# own voltages, which ngspice turns into a behavioural source, so .noise sees
# only the two contact heads of each unit. The bench puts the thermal noise of
# the whole unit back as a current across its terminals, from a noisy resistor
# of the unit's value, measured at the operating point, that drives a zero-volt
# source whose current is mirrored.

source [file join [file dirname [info script]] .. lib netlist.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Ports of the integrator that name a class
set input_ports  {inp inn}
set bit_pattern  {^d[pn][0-9]+$}
set ground_port  vss
set instance     xdut

# Reference unit bias: r1 end on vcm, 1 uA through the unit
set unit_bias_v  0.45
set unit_current 1e-6

if {[llength $argv] < 3} {
    fail "usage: tclsh resistors.tcl units|inject|classes NETLIST CELL ?FILE?"
}
lassign $argv mode netlist cell extra
if {$mode ni {units inject classes}} {
    fail "unknown mode $mode"
}
if {$mode ne "classes" && $extra eq ""} {
    fail "$mode needs a fourth argument"
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

if {[catch {netlist::lines $netlist} joined]} {
    fail $joined
}

set ports {}
set body {}
set seen 0
set current ""
foreach line $joined {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
        if {$current ne ""} {
            fail "$netlist: .subckt $name inside $current"
        }
        set current [string tolower $name]
        if {$current eq $cell} {
            incr seen
            set ports [string tolower $rest]
        }
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set current ""
        continue
    }
    if {$current eq $cell} {
        lappend body $line
    }
}
if {$seen != 1} {
    fail "$netlist: expected one subcircuit $cell, found $seen"
}
foreach port [concat $input_ports $ground_port] {
    if {$port ni $ports} {
        fail "$netlist: $cell has no port $port"
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# transistors: name -> {drain gate source}; resistors: name -> {r0 r1 kind}
# and plain resistors of the extraction (wiring and floating-net ties)
set transistors [dict create]
set resistors   [dict create]
set wiring      [dict create]
set kinds       {}
foreach line $body {
    if {$line eq "" || [string match {\**} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set name [lindex $words 0]
    switch -glob -- $name {
        c* { continue }
        r* {
            dict set wiring $name 1
            continue
        }
        x* {}
        default { fail "$netlist: unexpected device $name" }
    }
    set nets {}
    set model ""
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend params $word
        } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
            set model $word
        } elseif {$model eq ""} {
            lappend nets $word
        } else {
            fail "$netlist: $name has a word after its model: $word"
        }
    }
    foreach param $params {
        if {[regexp {^(m|mult)=} $param]} {
            fail "$netlist: $name carries a multiplier ($param)"
        }
    }
    switch -glob -- $model {
        sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {
            if {[llength $nets] != 4} {
                fail "$netlist: transistor $name has [llength $nets] terminals"
            }
            dict set transistors $name [lrange $nets 0 2]
        }
        sky130_fd_pr__res_xhigh_po* {
            if {[llength $nets] != 3} {
                fail "$netlist: resistor $name has [llength $nets] terminals"
            }
            set kind "$model [lsort $params]"
            if {$kind ni $kinds} {
                lappend kinds $kind
            }
            dict set resistors $name [list {*}[lrange $nets 0 1] [lsearch $kinds $kind]]
        }
        sky130_fd_pr__res_* {
            fail "$netlist: resistor $name is a $model, whose noise this bench does not know"
        }
        sky130_fd_pr__cap_mim_* {}
        default {
            fail "$netlist: $name has no known kit model"
        }
    }
}
if {[dict size $resistors] == 0} {
    fail "$netlist: no kit resistor in $cell"
}

# ------------------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------------------

# DAC drivers are gated by the tap bits; the nets they drive are the taps
set tap_nets {}
set classes [dict create]
dict for {name terminals} $transistors {
    lassign $terminals drain gate source
    if {$gate in $ports && [regexp $bit_pattern $gate]} {
        dict set classes $name driver
        lappend tap_nets $drain $source
    } else {
        dict set classes $name ota
    }
}
dict for {name terminals} $resistors {
    lassign $terminals end0 end1
    if {$end0 eq $end1} {
        set class dummy
    } elseif {$end0 in $input_ports || $end1 in $input_ports} {
        set class r1
    } elseif {($end0 in $tap_nets && $end0 ni $ports) || ($end1 in $tap_nets && $end1 ni $ports)} {
        set class tap
    } else {
        set class sense
    }
    dict set classes $name $class
}
foreach name [dict keys $wiring] {
    dict set classes $name wiring
}

# net of the bench for a net of the cell
proc bench_net {net} {
    global ports ground_port instance
    if {$net eq $ground_port} {
        return 0
    }
    if {$net in $ports} {
        return $net
    }
    return $instance.$net
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

switch -- $mode {
    units {
        puts "* Kit resistor units at the operating point, written by benches/noise/resistors.tcl"
        puts ".include $extra"
        puts "vunit_bias unit_bias 0 $unit_bias_v"
        set index 0
        foreach kind $kinds {
            puts "iunit_$index 0 unit_$index $unit_current"
            puts "xunit_$index unit_$index unit_bias 0 $kind"
            incr index
        }
        puts ".control"
        puts "op"
        for {set index 0} {$index < [llength $kinds]} {incr index} {
            puts "let unit_${index}_ohm = (v(unit_$index) - v(unit_bias)) / $unit_current"
            puts "print unit_${index}_ohm"
        }
        puts ".endc"
        puts ".end"
    }
    inject {
        if {[catch {open $extra} channel]} {
            fail "cannot read $extra"
        }
        set log [read $channel]
        close $channel
        set values {}
        for {set index 0} {$index < [llength $kinds]} {incr index} {
            set found [regexp -all -inline -line "^unit_${index}_ohm = (\\S+)\\s*$" $log]
            if {[llength $found] != 2} {
                fail "$extra: expected one value of unit_${index}_ohm, found [expr {[llength $found] / 2}]"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || !($value > 0) || $value > 1e9} {
                fail "$extra: unit_${index}_ohm is not a resistance: $value"
            }
            lappend values $value
        }
        puts "* Thermal noise of each kit resistor unit, written by benches/noise/resistors.tcl"
        dict for {name terminals} $resistors {
            lassign $terminals end0 end1 index
            if {[dict get $classes $name] eq "dummy"} {
                continue
            }
            set value [lindex $values $index]
            puts "vbody_$name body_$name 0 0"
            puts "rbody_$name body_$name 0 $value"
            puts "fbody_$name [bench_net $end0] [bench_net $end1] vbody_$name 1"
        }
    }
    classes {
        dict for {name class} $classes {
            puts "$name $class"
        }
    }
}
