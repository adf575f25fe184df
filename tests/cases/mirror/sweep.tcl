# ------------------------------------------------------------------------------
# sweep.tcl : mirror rows of every ratio set, checked by exact centroids
# ------------------------------------------------------------------------------

# Arguments: largest finger count taken in every order of the counts, largest
# finger count checked by brute force, most search nodes allowed. Sorted
# counts run to one finger past the search limit of the tiler.
set here [file dirname [info script]]
source [file join $here .. .. .. tilers mirror.tcl]

if {[llength $argv] != 3 || [llength [lsearch -all -regexp -not $argv {^(0|[1-9][0-9]*)$}]] > 0} {
    puts stderr "usage: tclsh sweep.tcl ordered_fingers brute_fingers most_nodes"
    exit 2
}
lassign $argv ordered_limit brute_limit most_nodes
set sorted_limit [expr {$mirror_search_fingers + 1}]

# ------------------------------------------------------------------------------
# Count sets
# ------------------------------------------------------------------------------

# every order of counts that sum to total
proc compositions {total} {
    if {$total == 0} {
        return [list {}]
    }
    set sets {}
    for {set first 1} {$first <= $total} {incr first} {
        foreach rest [compositions [expr {$total - $first}]] {
            lappend sets [concat $first $rest]
        }
    }
    return $sets
}

# counts in falling order, each at most largest
proc partitions {total largest} {
    if {$total == 0} {
        return [list {}]
    }
    set sets {}
    for {set first [expr {min($total, $largest)}]} {$first >= 1} {incr first -1} {
        foreach rest [partitions [expr {$total - $first}] $first] {
            lappend sets [concat $first $rest]
        }
    }
    return $sets
}

# ------------------------------------------------------------------------------
# Checks of one row
# ------------------------------------------------------------------------------

# twice the position sum of every device equals its count times (n - 1)
proc centred {row} {
    set n [llength $row]
    foreach device [lsort -unique $row] {
        set sum 0
        foreach position [lsearch -all -exact $row $device] {
            incr sum $position
        }
        if {2 * $sum != [llength [lsearch -all -exact $row $device]] * ($n - 1)} {
            return 0
        }
    }
    return 1
}

proc fits {row} {
    return [expr {![catch {column_kinds $row}]}]
}

# Any row of these counts that passes column_kinds and is centred. Every
# distinct order of the fingers is tried finger by finger, except that an
# order is dropped as soon as a run between two others closes on an odd
# length, or a device can no longer reach the centre with the positions left.
proc brute_force {devices left sums row run changed} {
    set n [expr {[llength $row] + [tcl::mathop::+ {*}[dict values $left]]}]
    set position [llength $row]
    foreach device $devices {
        set remaining [dict get $left $device]
        set need [expr {([llength [lsearch -all -exact $row $device]] + $remaining) * ($n - 1)\
                        - 2 * [dict get $sums $device]}]
        set spread [expr {$remaining * ($remaining - 1)}]
        if {$need < 2 * $remaining * $position + $spread || $need > 2 * $remaining * ($n - 1) - $spread} {
            return 0
        }
    }
    if {$position == $n} {
        return [expr {[fits $row] && [centred $row]}]
    }

    set previous [lindex $row end]
    foreach device $devices {
        if {[dict get $left $device] == 0} {
            continue
        }
        if {$device ne $previous && $changed && $run % 2} {
            continue
        }
        set next_left $left
        set next_sums $sums
        dict incr next_left $device -1
        dict incr next_sums $device $position
        if {$device eq $previous} {
            set found [brute_force $devices $next_left $next_sums [concat $row $device] [expr {$run + 1}] $changed]
        } else {
            set found [brute_force $devices $next_left $next_sums [concat $row $device] 1 [expr {$previous ne ""}]]
        }
        if {$found} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

set sets {}
for {set total 2} {$total <= max($ordered_limit, $sorted_limit)} {incr total} {
    set group [expr {$total <= $ordered_limit ? [compositions $total] : [partitions $total $total]}]
    foreach counts $group {
        if {[llength $counts] >= 2} {
            lappend sets $counts
        }
    }
}

set errors 0
set tally [dict create symmetric 0 searched 0 interleaved 0 refused 0 brute 0]
set worst 0
set worst_counts {}
foreach counts $sets {
    set devices {}
    foreach count $counts {
        lappend devices d[llength $devices]
    }
    set fingers [tcl::mathop::+ {*}$counts]
    set odd 0
    foreach count $counts {
        incr odd [expr {$count % 2}]
    }

    # more than two odd counts cannot end a row, and every other set is placed
    set refused [catch {mirror_row $counts} result]
    if {$refused != ($odd > 2)} {
        puts "FAIL $counts: [expr {$refused ? "refused ($result)" : "placed with $odd odd counts"}]"
        incr errors
    }
    if {$refused} {
        dict incr tally refused
        continue
    }
    lassign $result arrangement row note

    # finger counts and the sharing rule
    set placed [lmap device $devices {llength [lsearch -all -exact $row $device]}]
    if {$placed ne $counts || ![fits $row]} {
        puts "FAIL $counts: row '$row' does not hold the counts under the sharing rule"
        incr errors
        continue
    }

    # the claim against the row, and against brute force on short rows
    set common [expr {$arrangement eq "common-centroid"}]
    if {$common && ![centred $row]} {
        puts "FAIL $counts: '$row' is called common-centroid, but its centroids differ"
        incr errors
    }
    if {$common} {
        dict incr tally [expr {$row eq [lreverse $row] ? "symmetric" : "searched"}]
    } else {
        dict incr tally interleaved
    }
    if {$fingers <= $brute_limit} {
        dict incr tally brute
        set left [dict create]
        set sums [dict create]
        foreach device $devices count $counts {
            dict set left $device $count
            dict set sums $device 0
        }
        if {[brute_force $devices $left $sums {} 0 0] != $common} {
            puts "FAIL $counts: called $arrangement, but brute force disagrees"
            incr errors
        }
    }

    # search past the limit, or its size
    set unsearched [string match "*are not searched*" $note]
    if {!$common && $unsearched != ($fingers > $mirror_search_fingers)} {
        puts "FAIL $counts: $fingers fingers, but '$note'"
        incr errors
    }
    if {[regexp {\((?:exhaustive search, )?(\d+) nodes?\)} $note -> nodes] && $nodes > $worst} {
        set worst $nodes
        set worst_counts $counts
    }
}

puts "[llength $sets] ratio sets: [dict get $tally symmetric] symmetric,\
      [dict get $tally searched] common-centroid by search, [dict get $tally interleaved] interleaved,\
      [dict get $tally refused] refused, [dict get $tally brute] confirmed by brute force"
puts "largest search: $worst nodes ($worst_counts), allowed $most_nodes"
if {$worst > $most_nodes} {
    puts "FAIL the search took more than $most_nodes nodes"
    incr errors
}
if {$errors} {
    puts "FAIL sweep, $errors error(s)"
    exit 1
}
puts "PASS sweep"
