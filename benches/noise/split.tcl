# ------------------------------------------------------------------------------
# split.tcl : integrated noise of the integrator by device class
# ------------------------------------------------------------------------------

# Every integral of ngspice's integrated-noise plot must belong to a device
# of the cell, and the classes must add up to the total.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

set instance  xdut
set class_names {ota r1 tap sense driver dummy wiring}
set tolerance 1e-3

if {[llength $argv] != 2} {
    fail "usage: tclsh split.tcl DEVICES CLASSES"
}
lassign $argv devices_file classes_file

# ------------------------------------------------------------------------------
# Classes of the cell's devices
# ------------------------------------------------------------------------------

if {[catch {open $classes_file} channel]} {
    fail "cannot read $classes_file"
}
set classes [dict create]
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 2 || [lindex $line 1] ni $class_names} {
        fail "$classes_file: unparsed line: $line"
    }
    dict set classes {*}$line
}
close $channel
if {[dict size $classes] == 0} {
    fail "$classes_file: no device"
}

# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

# A device's integral is named after its ngspice instance, and its parts
# (thermal, flicker, each current of a transistor) follow after a further dot
# or underscore, so parts are told apart first. Only the device integrals
# are summed.
set device_patterns [list \
    "^inoise_total\\.m\\.$instance\\.(x\\w+)\\.m\[a-z0-9_]+$" \
    "^inoise_total_r\\.$instance\\.(x\\w+)\\.x0\\.rend\[12\]$" \
    "^inoise_total_r\\.$instance\\.(r\\w+)$" \
    "^inoise_total_rbody_(x\\w+)$"]
set part_patterns [list \
    "^inoise_total\\.m\\.$instance\\.x\\w+\\.m\[a-z0-9_]+\\.\\w+$" \
    "^inoise_total_r\\.$instance\\.x\\w+\\.x0\\.rend\[12\]_(thermal|1overf)$" \
    "^inoise_total_r\\.$instance\\.r\\w+_(thermal|1overf)$" \
    "^inoise_total_rbody_x\\w+_(thermal|1overf)$"]

if {[catch {open $devices_file} channel]} {
    fail "cannot read $devices_file"
}
set text [read $channel]
close $channel

set total ""
set power [dict create]
foreach class $class_names {
    dict set power $class 0.0
}
set body_power 0.0
set counted 0
foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string match onoise_* $line]} {
        continue
    }
    if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        fail "$devices_file: unparsed line: $line"
    }
    if {!($value >= 0) || $value > 1} {
        fail "$devices_file: $name is not a noise voltage: $value"
    }
    if {$name eq "inoise_total"} {
        if {$total ne ""} {
            fail "$devices_file: two values of inoise_total"
        }
        set total $value
        continue
    }
    set part 0
    foreach pattern $part_patterns {
        if {[regexp $pattern $name]} {
            set part 1
            break
        }
    }
    if {$part} {
        continue
    }
    set device ""
    foreach pattern $device_patterns {
        if {[regexp $pattern $name -> device]} {
            break
        }
    }
    if {$device eq ""} {
        fail "$devices_file: $name is no device of $instance"
    }
    if {![dict exists $classes $device]} {
        fail "$devices_file: $name has no class"
    }
    set class [dict get $classes $device]
    dict set power $class [expr {[dict get $power $class] + $value * $value}]
    if {[string match inoise_total_rbody_* $name]} {
        set body_power [expr {$body_power + $value * $value}]
    }
    incr counted
}
if {$total eq ""} {
    fail "$devices_file: no inoise_total"
}
if {$counted == 0} {
    fail "$devices_file: no device integral"
}

set sum 0.0
dict for {class value} $power {
    set sum [expr {$sum + $value}]
}
if {abs($sum / ($total * $total) - 1) > $tolerance} {
    fail [format "%s: the devices add up to %.4g V, the total is %.4g V" $devices_file [expr {sqrt($sum)}] $total]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The ties of floating wiring nets (class wiring) count in the sum but carry
# a millionth of a microvolt, and are not printed.
foreach class {ota r1 tap sense driver} {
    puts [format "%s_uv = %.5g" $class [expr {1e6 * sqrt([dict get $power $class])}]]
}
puts [format "body_uv = %.5g" [expr {1e6 * sqrt($body_power)}]]
