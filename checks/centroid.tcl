# ------------------------------------------------------------------------------
# centroid.tcl : common-centroid test on gate and plate areas
# ------------------------------------------------------------------------------

# Runs under Magic with CELL, CELL_PATH (folders, colon separated), DEVICE_NETS
# (one net per group, such as "ga gb" for a pair by its gates or "d0 d1 d2"
# for a mirror by its drains, or several nets joined by "+" for a group of
# resistors such as "rp0+tp1_0 rn0+tn1_0") and RUN_DIR. The cell is flattened
# and extracted. Each transistor, resistor or MiM capacitor belongs to the
# group with a net on one of its terminals; a dummy, whose source and drain
# or both ends are one net, belongs to none. A resistor chain is one group:
# from a resistor of a group the group goes on through the resistor's other
# end while that net joins exactly two resistor ends and nothing else, so
# that one end net names the whole chain. The centroid of a group is the
# area-weighted centre of its gate, body or plate regions. The test fails
# when two centroids differ by more than one manufacturing grid in x or in y.

set grid_nm  5.0
set layers   {nmos pmos mimcap xpolyres}

proc fail {message} {
    puts stderr "FAIL centroid: $message"
    exit 1
}

foreach name {CELL CELL_PATH DEVICE_NETS RUN_DIR} {
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        fail "$name is not set"
    }
}
set cell $env(CELL)
set groups $env(DEVICE_NETS)
if {[llength $groups] < 2} {
    fail "at least two groups are needed, found '$groups'"
}
if {[llength [lsort -unique $groups]] != [llength $groups]} {
    fail "a group is named twice in '$groups'"
}
set dirs [lmap dir [split $env(CELL_PATH) :] {file normalize $dir}]
set found ""
foreach dir $dirs {
    if {[file readable [file join $dir $cell.mag]]} {
        set found $dir
        break
    }
}
if {$found eq ""} {
    fail "no layout $cell.mag in $env(CELL_PATH)"
}

# ------------------------------------------------------------------------------
# Flattened layout and its extraction
# ------------------------------------------------------------------------------

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {
    file mkdir $env(RUN_DIR)
    cd $env(RUN_DIR)
    path search "+[join $dirs :]"
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    select top cell
    save ${cell}_flat
} message]} {
    fail "Magic stopped on $cell: $message"
}
set mag [read_text ${cell}_flat.mag]
if {![regexp -line "^<< ([join $layers |]) >>$" $mag]} {
    fail "$cell holds no device"
}
if {[catch {
    extract no all
    extract all
} message]} {
    fail "Magic stopped extracting $cell: $message"
}
set ext [read_text ${cell}_flat.ext]

# Units: the extraction counts in units of lscale / 1e5 nm (5 nm on this
# kit's grid); the .mag counts in 10 nm lambda times its magscale
if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $ext -> lscale] || ![string is double -strict $lscale]} {
    fail "no scale line in the extraction of $cell"
}
set unit_nm [expr {$lscale / 1e5}]
set mag_nm 10.0
if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $mag -> numerator denominator]} {
    set mag_nm [expr {10.0 * $numerator / $denominator}]
}
set mag_scale [expr {$mag_nm / $unit_nm}]

# device regions of the flattened layout, in .ext units
set rects {}
set section ""
foreach line [split $mag "\n"] {
    if {[regexp {^<< (\S+) >>$} $line -> section]} {
        continue
    }
    if {$section in $layers && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x1 y1 x2 y2]} {
        lappend rects [list [expr {$x1 * $mag_scale}] [expr {$y1 * $mag_scale}] \
                            [expr {$x2 * $mag_scale}] [expr {$y2 * $mag_scale}]]
    }
}

# ------------------------------------------------------------------------------
# Devices and their regions
# ------------------------------------------------------------------------------

# Rectangles that touch or overlap form one region
proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc region_of {rects x y} {
    set members {}
    set rest {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            lappend members $rect
        } else {
            lappend rest $rect
        }
    }
    set grown 1
    while {$grown && [llength $members] > 0} {
        set grown 0
        set left {}
        foreach rect $rest {
            set joined 0
            foreach member $members {
                if {[touches $rect $member]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend members $rect
                set grown 1
            } else {
                lappend left $rect
            }
        }
        set rest $left
    }
    return $members
}

# devices of the extraction: model, position, kind, terminals
set devices {}
foreach line [split $ext "\n"] {
    if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> model x y rest]} {
        continue
    }
    set nets [regexp -all -inline {"[^"]*"} $rest]
    set nets [lmap net $nets {string trim $net \"}]
    if {[string match *cap_mim* $model]} {
        set kind capacitor
        set terminals [lrange $nets 0 1]
        set shorted [expr {[lindex $terminals 0] eq [lindex $terminals 1]}]
    } elseif {[string match *res_* $model]} {
        # substrate, body, then the two ends
        set kind resistor
        set terminals [lrange $nets 2 3]
        set shorted [expr {[lindex $terminals 0] eq [lindex $terminals 1]}]
    } else {
        # substrate, gate, source, drain
        set kind transistor
        set terminals [lrange $nets 1 3]
        set shorted [expr {[lindex $nets 2] eq [lindex $nets 3]}]
    }
    lappend devices [list $model $x $y $kind $terminals $shorted]
}
if {[llength $devices] == 0} {
    fail "$cell holds no device"
}

# terminals on each net, and the nets that the groups name
set degree [dict create]
set resistor_ends [dict create]
foreach device $devices {
    lassign $device model x y kind terminals shorted
    foreach net $terminals {
        dict incr degree $net
        if {$kind eq "resistor"} {
            dict incr resistor_ends $net
        }
    }
}
set named [dict create]
foreach group $groups {
    foreach net [split $group +] {
        if {[dict exists $named $net]} {
            fail "net $net is named by groups [dict get $named $net] and $group"
        }
        dict set named $net $group
    }
}

# Chain interior: a net of exactly two resistor ends and no other terminal
proc chain_interior {net} {
    global degree resistor_ends named
    return [expr {![dict exists $named $net] && [dict exists $resistor_ends $net]
                  && [dict get $resistor_ends $net] == 2 && [dict get $degree $net] == 2}]
}

# nets of each group, grown along its resistor chains
set reach [dict create]
foreach group $groups {
    set nets [split $group +]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device model x y kind terminals shorted
            if {$kind ne "resistor" || $shorted} {
                continue
            }
            lassign $terminals end0 end1
            foreach {inside outside} [list $end0 $end1 $end1 $end0] {
                if {$inside in $nets && $outside ni $nets && [chain_interior $outside]} {
                    lappend nets $outside
                    set grown 1
                }
            }
        }
    }
    foreach net $nets {
        if {[dict exists $reach $net] && [dict get $reach $net] ne $group} {
            fail "net $net lies on the chains of groups [dict get $reach $net] and $group"
        }
        dict set reach $net $group
    }
    dict set chain_nets $group $nets
}

set members [dict create]
foreach group $groups {
    dict set members $group {}
}
foreach device $devices {
    lassign $device model x y kind terminals shorted
    if {$shorted} {
        continue
    }
    set owners {}
    foreach group $groups {
        foreach net [dict get $chain_nets $group] {
            if {$net in $terminals} {
                lappend owners $group
                break
            }
        }
    }
    if {[llength $owners] == 0} {
        continue
    }
    if {[llength $owners] > 1} {
        fail "$model at ($x, $y) belongs to more than one group: $owners"
    }
    set region [region_of $rects [expr {$x + 0.5}] [expr {$y + 0.5}]]
    if {[llength $region] == 0} {
        fail "$model at ($x, $y): no gate or plate region under it"
    }
    dict lappend members [lindex $owners 0] $region
}

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

set centroids [dict create]
foreach group $groups {
    set regions [dict get $members $group]
    if {[llength $regions] == 0} {
        fail "no device of group $group in $cell"
    }
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach region $regions {
        foreach rect $region {
            lassign $rect x1 y1 x2 y2
            set a [expr {($x2 - $x1) * ($y2 - $y1)}]
            set area [expr {$area + $a}]
            set sx [expr {$sx + $a * ($x1 + $x2) / 2.0}]
            set sy [expr {$sy + $a * ($y1 + $y2) / 2.0}]
        }
    }
    set cx [expr {$sx / $area * $unit_nm}]
    set cy [expr {$sy / $area * $unit_nm}]
    dict set centroids $group [list $cx $cy]
    puts [format "centroid %-8s %3d devices  x = %.3f nm  y = %.3f nm" \
              $group [llength $regions] $cx $cy]
}

# greatest difference over every pair of groups
set worst 0.0
set worst_pair ""
for {set i 0} {$i < [llength $groups]} {incr i} {
    for {set j [expr {$i + 1}]} {$j < [llength $groups]} {incr j} {
        lassign [dict get $centroids [lindex $groups $i]] xi yi
        lassign [dict get $centroids [lindex $groups $j]] xj yj
        set difference [expr {max(abs($xi - $xj), abs($yi - $yj))}]
        if {$difference > $worst || $worst_pair eq ""} {
            set worst $difference
            set worst_pair "[lindex $groups $i] and [lindex $groups $j]"
        }
    }
}
if {$worst > $grid_nm + 1e-6} {
    fail [format "%s: centroids of %s differ by %.3f nm, more than %.0f nm" $cell $worst_pair $worst $grid_nm]
}
puts [format "PASS centroid: %s, greatest difference %.3f nm (%s), limit %.0f nm" \
          $cell $worst $worst_pair $grid_nm]
exit 0
