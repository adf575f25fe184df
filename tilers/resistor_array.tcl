# ------------------------------------------------------------------------------
# resistor_array.tcl : chains, parallel sets and DAC arrays of segments
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. leaves lib draw.tcl]
source [file join $here .. leaves lib res.tcl]
source [file join $here .. leaves lib ring.tcl]
source [file join $here lib common.tcl]

# Array sizes, um
set array(gap)      1.00
set array(margin)   1.00
set array(track_h)  0.40
set array(track_p)  0.90
set array(track_y)  0.25
set array(tracks)   2
set array(via1)     0.26
set array(strap_gap) 0.30
set array(strap_h)  0.30

# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------

# Returns a list of two items: the group of each position, and a dict of
# group -> join (series, parallel or single). Modes:
#   series    one chain r of n segments
#   parallel  n segments between the same two nets
#   pair      two chains a and b of n segments each in ABBA order
#   dac       n taps and a parallel R1 of n segments on each side (p, n)
proc array_order {mode count} {
    switch -- $mode {
        series {
            return [list [lrepeat $count r] {r series}]
        }
        parallel {
            return [list [lrepeat $count r] {r parallel}]
        }
        pair {
            if {$count % 2} {
                error "a pair of chains in ABBA order needs an even count, found $count"
            }
            set order {}
            for {set i 0} {$i < 2 * $count} {incr i} {
                lappend order [lindex {a b b a} [expr {$i % 4}]]
            }
            return [list $order {a series b series}]
        }
        dac {
            return [dac_order $count]
        }
        default {
            error "unknown mode '$mode' (series, parallel, pair or dac)"
        }
    }
}

# The sides follow p n n p in every group of four, so both sides have one
# centroid. Mirror positions i and 4n-1-i hold the same side, and each mirror
# pair takes one role, R1 or tap, so that the R1 units and the taps of each
# side also share that centroid. Pairs alternate between the roles outwards
# from the centre, the p side starting with R1 and the n side with a tap.
proc dac_order {count} {
    if {$count % 2} {
        error "a DAC array needs an even tap count, found $count"
    }
    set total [expr {4 * $count}]
    set side {}
    for {set i 0} {$i < $total} {incr i} {
        lappend side [lindex {p n n p} [expr {$i % 4}]]
    }
    set role [lrepeat $total ""]
    foreach which {p n} first {r1 tap} {
        set next $first
        for {set i [expr {$total / 2 - 1}]} {$i >= 0} {incr i -1} {
            if {[lindex $side $i] ne $which} continue
            lset role $i $next
            lset role [expr {$total - 1 - $i}] $next
            set next [expr {$next eq "r1" ? "tap" : "r1"}]
        }
    }

    # taps numbered from the left, side by side
    set order {}
    set joins [dict create rp parallel rn parallel]
    array set taps {p 0 n 0}
    for {set i 0} {$i < $total} {incr i} {
        set s [lindex $side $i]
        if {[lindex $role $i] eq "r1"} {
            lappend order r$s
        } else {
            set group t$s[incr taps($s)]
            lappend order $group
            dict set joins $group single
        }
    }
    return [list $order $joins]
}

# Port of one end of a group: r0, a1, tp3_0
proc end_port {group end} {
    if {[string is digit [string index $group end]]} {
        return ${group}_$end
    }
    return $group$end
}

# ------------------------------------------------------------------------------
# Heads and tracks
# ------------------------------------------------------------------------------

# Metal1 of the lower (upper 0) or upper head of position k
proc head_rect {k upper} {
    global geom res
    set x [expr {$k * $geom(pitch)}]
    set side [expr {$upper ? "high" : "low"}]
    return [list $x $geom(${side}_y1) [expr {$x + $res(width)}] $geom(${side}_y2)]
}

# Metal1 link along the heads of neighbouring positions
proc head_link {from to upper} {
    lassign [head_rect $from $upper] x1 y1
    lassign [head_rect $to $upper] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

# Metal2 track t inside the lower or upper heads, joined by a via1 to the
# head of every listed position
proc track_join {positions upper t} {
    global array geom res
    if {$t >= $array(tracks)} {
        error "more than $array(tracks) metal2 tracks in one head"
    }
    set base $geom([expr {$upper ? "high" : "low"}]_y1)
    set ty1 [expr {$base + $array(track_y) + $t * $array(track_p)}]
    set ty2 [expr {$ty1 + $array(track_h)}]
    set xa [expr {[lindex $positions 0] * $geom(pitch)}]
    set xb [expr {[lindex $positions end] * $geom(pitch) + $res(width)}]
    rect m2 $xa $ty1 $xb $ty2
    set half [expr {$array(via1) / 2.0}]
    set cy [expr {($ty1 + $ty2) / 2.0}]
    foreach k $positions {
        set cx [expr {$k * $geom(pitch) + $res(width) / 2.0}]
        rect via1 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    }
}

# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------

# End segments: dummies tied to the ring, or one more chain e of the two end
# segments in series, whose lower heads are the ports e0 and e1
proc end_kind {value} {
    if {$value ni {dummy series}} {
        error "unknown end kind '$value' (dummy or series)"
    }
    return $value
}

# Arguments: mode, segment kind (tap, sense), count, optionally the end kind,
# cell name, output folder, leaf folder
proc tiler_main {arguments} {
    global res array ring geom
    switch -- [llength $arguments] {
        6 {
            lassign $arguments mode kind count name out_dir leaf_dir
            set ends dummy
        }
        7 {
            lassign $arguments mode kind count ends name out_dir leaf_dir
        }
        default {
            error "usage: TILER_ARGS = {mode kind count ?ends? name out_dir leaf_dir}"
        }
    }
    set ends [end_kind $ends]
    res_kind_length $kind
    set count [count_value count $count]
    set name [cell_name $name]
    lassign [array_order $mode $count] order joins
    set unit res_${kind}_unit
    set dummy res_${kind}_dummy
    foreach leaf [list $unit $dummy ring_p_edge ring_p_corner] {
        leaf_file $leaf_dir $leaf
    }

    path search "+$leaf_dir"
    start_cell $name
    set pitch [expr {$res(width) + $array(gap)}]
    set total [llength $order]
    set body [res_drawn $kind]

    # segments and a dummy or an end segment at each end
    set end_cell [expr {$ends eq "dummy" ? $dummy : $unit}]
    for {set k -1} {$k <= $total} {incr k} {
        set cell [expr {$k < 0 || $k == $total ? $end_cell : $unit}]
        place $cell 0 [expr {$k * $pitch}] 0
    }

    # head geometry for head_rect and track_join
    set geom(pitch) $pitch
    set geom(low_y1) [expr {-$res(head) + 0.05}]
    set geom(low_y2) -0.05
    set geom(high_y1) [expr {$body + 0.05}]
    set geom(high_y2) [expr {$body + $res(head) - 0.05}]

    # positions of each group, in the order of first appearance
    set groups {}
    foreach group $order {
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    foreach group $groups {
        set positions($group) [lsearch -all -exact $order $group]
    }

    # ports: the p side ahead of the n side, then by number
    set keyed [lmap group $groups {list [string map {p 0 n 1} $group] $group}]
    set groups [lmap pair [lsort -dictionary -index 0 $keyed] {lindex $pair 1}]

    set ports {}
    set low_track 0
    set high_track 0
    foreach group $groups {
        set list $positions($group)
        set n [llength $list]
        set first [lindex $list 0]
        set last [lindex $list end]
        switch -- [dict get $joins $group] {
            parallel {
                # heads joined on metal1 where the segments are neighbours,
                # otherwise on a metal2 track in each head
                if {$last - $first == $n - 1} {
                    head_link $first $last 0
                    head_link $first $last 1
                } else {
                    track_join $list 0 $low_track
                    track_join $list 1 $high_track
                    incr low_track
                    incr high_track
                }
                set end0 [head_rect $first 1]
                set end1 [head_rect $first 0]
            }
            series - single {
                # serpentine from the upper head of the first segment: link i
                # joins segments i and i+1, at the bottom for even i;
                # neighbours link on metal1, others on a metal2 track
                set used_low 0
                set used_high 0
                for {set i 0} {$i < $n - 1} {incr i} {
                    set from [lindex $list $i]
                    set to [lindex $list [expr {$i + 1}]]
                    set upper [expr {$i % 2 == 1}]
                    if {$to - $from == 1} {
                        head_link $from $to $upper
                    } elseif {$upper} {
                        track_join [list $from $to] 1 $high_track
                        set used_high 1
                    } else {
                        track_join [list $from $to] 0 $low_track
                        set used_low 1
                    }
                }
                incr low_track $used_low
                incr high_track $used_high
                set end0 [head_rect $first 1]
                set end1 [head_rect $last [expr {($n - 1) % 2 == 1}]]
            }
        }
        lappend ports [end_port $group 0] $end0 [end_port $group 1] $end1
    }

    # end chain: the upper heads joined on a metal1 strap above the heads,
    # clear of the port runs that the block generators draw inside them
    if {$ends eq "series"} {
        set strap_y1 [expr {$body + $res(head) + $array(strap_gap)}]
        set strap_y2 [expr {$strap_y1 + $array(strap_h)}]
        foreach k [list -1 $total] {
            set x [expr {$k * $pitch}]
            rect m1 $x $geom(high_y2) [expr {$x + $res(width)}] $strap_y2
        }
        rect m1 [expr {-$pitch}] $strap_y1 [expr {$total * $pitch + $res(width)}] $strap_y2
        # the port heads are drawn again here, or Magic trims their labels
        # to the bottom edge of the leaf's metal1
        foreach port {e0 e1} k [list -1 $total] {
            set head [head_rect $k 0]
            rect m1 {*}$head
            lappend ports $port $head
        }
    }

    # ring, and the dummies tied to it from their lower heads
    set content_top [expr {$body + $res(head) + ($ends eq "series" ? $array(strap_gap) + $array(strap_h) : 0.0)}]
    set content [list [expr {-$pitch}] [expr {-$res(head)}] \
                      [expr {$total * $pitch + $res(width)}] $content_top]
    lassign $content cx1 cy1 cx2 cy2
    set pitch_ring $ring(pitch)
    set nx [expr {int(ceil(($cx2 - $cx1 + 2 * $array(margin)) / $pitch_ring - 1e-9))}]
    set ny [expr {int(ceil(($cy2 - $cy1 + 2 * $array(margin)) / $pitch_ring - 1e-9))}]
    set x0 [grid [expr {($cx1 + $cx2) / 2.0 - $nx * $pitch_ring / 2.0 - $ring(band)}]]
    set y0 [grid [expr {($cy1 + $cy2) / 2.0 - $ny * $pitch_ring / 2.0 - $ring(band)}]]
    set sub [ring_pieces p $x0 $y0 $nx $ny]
    set ring_top [lindex $sub 1]
    if {$ends eq "dummy"} {
        foreach k [list -1 $total] {
            set x [expr {$k * $pitch}]
            rect m1 $x $ring_top [expr {$x + 0.40}] $geom(low_y2)
        }
    }
    lappend ports sub $sub

    # labels
    set index 1
    foreach {net box} $ports {
        pin $net m1 {*}$box $index
        incr index
    }

    file mkdir $out_dir
    property generator tilers/resistor_array.tcl
    select top cell
    box values 0 0 0 0
    set mag [file join $out_dir $name.mag]
    save $mag
    drop_use_paths $mag

    # subcircuit: one line for each segment and the dummies on sub. Magic
    # extracts the upper head as r0 and the lower as r1, the one terminal that
    # the kit's substrate term reads, so the lines keep that order.
    set size "l=[res_length $kind]"
    set text "* $name.spice : written by tilers/resistor_array.tcl, do not edit\n"
    append text ".subckt $name [join [lmap {net box} $ports {set net}]]\n"
    foreach group $groups {
        set n [llength $positions($group)]
        set port0 [end_port $group 0]
        set port1 [end_port $group 1]
        for {set i 0} {$i < $n} {incr i} {
            if {[dict get $joins $group] eq "parallel"} {
                set a $port0
                set b $port1
            } else {
                set a [expr {$i == 0 ? $port0 : "${group}_n$i"}]
                set b [expr {$i == $n - 1 ? $port1 : "${group}_n[expr {$i + 1}]"}]
                if {$i % 2} {
                    lassign [list $b $a] a b
                }
            }
            append text "x${group}_[expr {$i + 1}] $a $b sub $res(model) $size\n"
        }
    }
    if {$ends eq "dummy"} {
        append text "xdummy_1 sub sub sub $res(model) $size\n"
        append text "xdummy_2 sub sub sub $res(model) $size\n"
    } else {
        append text "xe_1 e_n1 e0 sub $res(model) $size\n"
        append text "xe_2 e_n1 e1 sub $res(model) $size\n"
    }
    append text ".ends $name\n"
    write_text [file join $out_dir $name.spice] $text
    puts "resistor_array: $name, $mode, $kind, $count [expr {$mode eq "dac" ? "tap(s) per side" : \
          ($mode eq "pair" ? "segment(s) per chain" : "segment(s)")}], order [join $order { }],\
          ends $ends"
}
