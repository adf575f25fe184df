# ------------------------------------------------------------------------------
# mirror.tcl : reference device and ratioed outputs on one gate
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib array.tcl]

# Largest row searched for a common centroid that is not symmetric. The
# search of every ratio set up to 24 fingers visits at most 3,090 nodes
# (tests/cases/mirror/sweep.tcl).
set mirror_search_fingers 24

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Finger order of devices d0 (reference), d1 ... with the given finger counts.
# Returns the arrangement (common-centroid or interleaved), the row and a
# note on how the row was chosen.
proc mirror_row {counts} {
    global mirror_search_fingers
    set devices {}
    set singles {}
    foreach count $counts {
        set device d[llength $devices]
        lappend devices $device
        if {$count % 2} {
            lappend singles $device
        }
    }
    if {[llength $singles] > 2} {
        error "[llength $singles] devices have an odd finger count; at most two can end a row"
    }

    set row [symmetric_row $devices $counts]
    if {$row ne ""} {
        return [list common-centroid $row "symmetric row, every centroid at the centre"]
    }

    set fingers [tcl::mathop::+ {*}$counts]
    if {$fingers > $mirror_search_fingers} {
        return [list interleaved [interleaved_row $devices $counts] \
            "no symmetric row exists, and rows of more than $mirror_search_fingers fingers\
             ($fingers here) are not searched for another common-centroid row"]
    }
    lassign [centroid_search $devices $counts] row nodes
    set searched [expr {$nodes == 1 ? "1 node" : "$nodes nodes"}]
    if {$row ne ""} {
        return [list common-centroid $row \
            "no symmetric row exists, this row was found by search and has equal centroids ($searched)"]
    }
    if {$nodes == 0} {
        return [list interleaved [interleaved_row $devices $counts] \
            "no common-centroid row exists, because an odd count cannot be centred in a row of even length"]
    }
    return [list interleaved [interleaved_row $devices $counts] \
        "no common-centroid row exists (exhaustive search, $searched)"]
}

# A row that reads the same from both ends puts every centroid at its centre.
# Its runs mirror about a centre run, and every run but the two end runs must
# be even, so every count must be even. One device can then take a single
# finger at each end and another the centre double, and these two can have any
# even count. Every other device stands in mirrored doubles, a multiple of 4
# fingers. Returns the row, or nothing when no symmetric row exists.
proc symmetric_row {devices counts} {
    set twos {}
    foreach device $devices count $counts {
        if {$count % 2} {
            return {}
        }
        if {$count % 4 == 2} {
            lappend twos $device
        }
        dict set half $device [expr {$count / 4}]
    }
    if {[llength $twos] > 2} {
        return {}
    }

    # The device with more fingers takes the ends, the reference on equal
    # counts, so that the end fingers are the smaller part of their device.
    set ends {}
    set centre $twos
    if {[llength $twos] == 2} {
        lassign $twos first second
        set first_count [lindex $counts [lsearch $devices $first]]
        set second_count [lindex $counts [lsearch $devices $second]]
        if {$second_count > $first_count} {
            set ends $second
            set centre $first
        } else {
            set ends $first
            set centre $second
        }
    }

    set side [interleave $half]
    set row $ends
    foreach device [concat $side $centre [lreverse $side]] {
        lappend row $device $device
    }
    return [concat $row $ends]
}

# Doubles interleaved, a single finger of an odd count at an end
proc interleaved_row {devices counts} {
    set singles {}
    foreach device $devices count $counts {
        dict set doubles $device [expr {$count / 2}]
        if {$count % 2} {
            lappend singles $device
        }
    }
    set row [lrange $singles 0 0]
    foreach device [interleave $doubles] {
        lappend row $device $device
    }
    return [concat $row [lrange $singles 1 1]]
}

# Doubles spread over the row: the device with the most left goes next, and
# ties go to the lower index
proc interleave {remaining} {
    set order {}
    while {1} {
        set best ""
        dict for {device left} $remaining {
            if {$left > 0 && ($best eq "" || $left > [dict get $remaining $best])} {
                set best $device
            }
        }
        if {$best eq ""} {
            return $order
        }
        lappend order $best
        dict incr remaining $best -1
    }
}

# ------------------------------------------------------------------------------
# Search for a common centroid
# ------------------------------------------------------------------------------

# Every row that the sharing rule allows is an optional single finger, then
# doubles, then an optional single finger, and a device's count is odd
# exactly when it holds one single. All centroids are equal when each lies at
# the centre, that is when twice the sum of a device's positions equals its
# count times (fingers - 1). The reverse of a row has the same centroids, so a
# lone single is only tried at the left end. Returns a row or nothing, and the
# number of nodes visited.
proc centroid_search {devices counts} {
    set fingers [tcl::mathop::+ {*}$counts]
    set odd {}
    foreach device $devices count $counts {
        if {$count * ($fingers - 1) % 2} {
            return [list {} 0]
        }
        dict set target $device [expr {$count * ($fingers - 1)}]
        if {$count % 2} {
            lappend odd $device
        }
    }

    # end singles to try: none, one device at both ends, or the odd device first
    if {[llength $odd] == 1} {
        set forms [list [list $odd {}]]
    } else {
        set forms [list {{} {}}]
        foreach device $devices count $counts {
            if {$count >= 2} {
                lappend forms [list $device $device]
            }
        }
    }

    set nodes 0
    foreach form $forms {
        lassign $form lead tail
        foreach device $devices count $counts {
            dict set sums $device 0
            dict set doubles $device [expr {$count / 2}]
        }
        if {$tail ne ""} {
            dict incr doubles $tail -1
            dict incr sums $tail [expr {2 * ($fingers - 1)}]
        }
        set first [expr {$lead ne "" ? 1 : 0}]
        set last [expr {$fingers - ($tail ne "" ? 3 : 2)}]
        set row {}
        if {[search_doubles $first $last $doubles $sums $target row nodes]} {
            return [list [concat $lead $row $tail] $nodes]
        }
    }
    return [list {} $nodes]
}

# Depth-first over the doubles, which start at positions first, first + 2 ...
# last. A double at p adds 4p + 2 to twice its device's position sum. A branch
# is cut when a device can no longer reach its target, even with its doubles
# at the leftmost or the rightmost free slots. On success the doubles are
# appended to the row.
proc search_doubles {first last doubles sums target row_name nodes_name} {
    upvar 1 $row_name row $nodes_name nodes
    incr nodes
    dict for {device left} $doubles {
        set need [expr {[dict get $target $device] - [dict get $sums $device]}]
        set spread [expr {4 * $left * ($left - 1)}]
        if {$need < $left * (4 * $first + 2) + $spread || $need > $left * (4 * $last + 2) - $spread} {
            return 0
        }
    }
    if {$first > $last} {
        set row {}
        return 1
    }

    dict for {device left} $doubles {
        if {$left == 0} {
            continue
        }
        set next_doubles $doubles
        set next_sums $sums
        dict incr next_doubles $device -1
        dict incr next_sums $device [expr {4 * $first + 2}]
        if {[search_doubles [expr {$first + 2}] $last $next_doubles $next_sums $target rest nodes]} {
            set row [concat $device $device $rest]
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------

# Arguments: leaf, ratios such as 1:2:4, fingers per ratio step, cell name,
# output folder, leaf folder
proc tiler_main {arguments} {
    if {[llength $arguments] != 6} {
        error "usage: TILER_ARGS = {leaf ratios fingers_per_step name out_dir leaf_dir}"
    }
    lassign $arguments leaf ratios step name out_dir leaf_dir
    leaf_kind $leaf
    set step [count_value "fingers per step" $step]
    set counts {}
    foreach ratio [split $ratios :] {
        if {![string is integer -strict $ratio]} {
            error "ratio '$ratio' of '$ratios' is not a whole number"
        }
        if {$ratio < 1} {
            error "ratio '$ratio' of '$ratios' must be at least 1"
        }
        lappend counts [expr {$ratio * $step}]
    }
    if {[llength $counts] < 2} {
        error "a mirror needs a reference and at least one output, found '$ratios'"
    }
    lassign [mirror_row $counts] arrangement row note
    set drain [dict create]
    set gate [dict create]
    for {set i 0} {$i < [llength $counts]} {incr i} {
        dict set drain d$i d$i
        dict set gate d$i g
    }
    build_array [dict create leaf $leaf rows [list $row] name $name \
        out_dir $out_dir leaf_dir $leaf_dir generator tilers/mirror.tcl \
        drain $drain gate $gate source s]
    puts "mirror: $name, $leaf, $ratios with $step finger(s) per step, $arrangement: $row"
    puts "mirror: $note"
}
