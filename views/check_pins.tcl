# ------------------------------------------------------------------------------
# check_pins.tcl : instance ports of a netlist against a .subckt
# ------------------------------------------------------------------------------

proc fail {status message} {
    puts "FAIL pins: $message"
    exit $status
}

# SPICE lines with the continuations joined, in lower case
proc spice_lines {path} {
    if {[catch {open $path r} channel]} {
        fail 2 "cannot read $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# tokens up to the first parameter
proc nodes_of {tokens} {
    set nodes {}
    foreach token $tokens {
        if {[string first = $token] >= 0} {
            break
        }
        lappend nodes $token
    }
    return $nodes
}

if {$argc != 3} {
    puts "usage: tclsh check_pins.tcl NETLIST SUBCKT_FILE CELL"
    exit 2
}
lassign $argv netlist subckt_file cell
set cell [string tolower $cell]

# ------------------------------------------------------------------------------
# Ports of the .subckt
# ------------------------------------------------------------------------------

set ports {}
set found 0
foreach line [spice_lines $subckt_file] {
    set tokens [regexp -all -inline {\S+} $line]
    if {[lindex $tokens 0] eq ".subckt" && [lindex $tokens 1] eq $cell} {
        set ports [nodes_of [lrange $tokens 2 end]]
        set found 1
        break
    }
}
if {!$found} {
    fail 2 "no .subckt $cell in $subckt_file"
}

# ------------------------------------------------------------------------------
# Instances of the cell
# ------------------------------------------------------------------------------

set instances 0
set status 0
foreach line [spice_lines $netlist] {
    set tokens [nodes_of [regexp -all -inline {\S+} $line]]
    if {[string index [lindex $tokens 0] 0] ne "x" || [lindex $tokens end] ne $cell} {
        continue
    }
    incr instances
    set name [lindex $tokens 0]
    set nets [lrange $tokens 1 end-1]
    set count [expr {max([llength $nets], [llength $ports])}]
    for {set index 0} {$index < $count} {incr index} {
        set net [lindex $nets $index]
        set port [lindex $ports $index]
        if {$net eq $port} {
            continue
        }
        set position [expr {$index + 1}]
        if {$net eq ""} {
            puts "FAIL pins: $name ends at $index ports, .subckt $cell has $port at $position"
        } elseif {$port eq ""} {
            puts "FAIL pins: $name has $net at $position, .subckt $cell ends at $index ports"
        } else {
            puts "FAIL pins: $name has $net at $position, .subckt $cell has $port"
        }
        set status 1
        break
    }
    if {$index == $count} {
        puts "$name : [llength $nets] ports match .subckt $cell"
    }
}
if {$instances == 0} {
    fail 2 "no instance of $cell in $netlist"
}
if {$status == 0} {
    puts "PASS pins: every instance of $cell lists its [llength $ports] ports in order"
}
exit $status
