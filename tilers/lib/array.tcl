# ------------------------------------------------------------------------------
# array.tcl : rows of tiler fingers, routed, inside a guard ring
# ------------------------------------------------------------------------------

set array_here [file dirname [info script]]
source [file join $array_here .. .. leaves lib draw.tcl]
source [file join $array_here .. .. leaves lib mos.tcl]
source [file join $array_here .. .. leaves lib ring.tcl]
source [units_file [file join $array_here .. .. leaves]]
source [file join $array_here common.tcl]

# Routing sizes, um
set route(track_h)    0.32
set route(track_gap)  0.28
set route(via1)       0.26
set route(via1_pad)   0.32
set route(via2)       0.28
set route(strap_w)    0.40
set route(strap_gap)  0.40
set route(strap_end)  0.10
set route(first_gap)  0.60
set route(row_gap)    1.00
set route(margin)     0.60

# Leaf kinds: finger cells, model, unit size keys, ring of the bulk and its
# port. The bulk of an nfet array is the substrate, vss.
set leaf_kinds {
    nfet     {unit nfet_unit dummy nfet_unit_dummy model sky130_fd_pr__nfet_01v8 size nfet ring p dnw 0 bulk vss}
    pfet     {unit pfet_unit dummy pfet_unit_dummy model sky130_fd_pr__pfet_01v8 size pfet ring n dnw 0 bulk b}
    nfet_dnw {unit nfet_unit dummy nfet_unit_dummy model sky130_fd_pr__nfet_01v8 size nfet ring p dnw 1 bulk b}
    nfet_dnw_first {unit nfet_first_unit dummy nfet_first_dummy model sky130_fd_pr__nfet_01v8 size first_n ring p dnw 1 bulk b}
    nfet_dnw_cross {unit nfet_cross_unit dummy nfet_cross_dummy model sky130_fd_pr__nfet_01v8 size cross_n ring p dnw 1 bulk b}
    nfet_dnw_out   {unit nfet_out_unit dummy nfet_out_dummy model sky130_fd_pr__nfet_01v8 size out_n ring p dnw 1 bulk b}
    pfet_first     {unit pfet_first_unit dummy pfet_first_dummy model sky130_fd_pr__pfet_01v8 size first_p ring n dnw 0 bulk b}
    pfet_cross     {unit pfet_cross_unit dummy pfet_cross_dummy model sky130_fd_pr__pfet_01v8 size cross_p ring n dnw 0 bulk b}
    pfet_out       {unit pfet_out_unit dummy pfet_out_dummy model sky130_fd_pr__pfet_01v8 size out_p ring n dnw 0 bulk b}
}

proc leaf_kind {leaf} {
    global leaf_kinds
    if {![dict exists $leaf_kinds $leaf]} {
        error "unknown leaf '$leaf' (one of [dict keys $leaf_kinds])"
    }
    return [dict get $leaf_kinds $leaf]
}

# DAC driver fingers at the short length
dict set leaf_kinds nfet_short {unit nfet_short_unit dummy nfet_short_dummy model sky130_fd_pr__nfet_01v8 size nshort ring p dnw 0 bulk vss}
dict set leaf_kinds pfet_short {unit pfet_short_unit dummy pfet_short_dummy model sky130_fd_pr__pfet_01v8 size pshort ring n dnw 0 bulk b}


# ------------------------------------------------------------------------------
# Source and drain sharing
# ------------------------------------------------------------------------------

# Neighbouring fingers share a column. Where the device changes the column
# must be the common source, and a finger has one source and one drain
# column, so the column kinds alternate along a row. A run of one device
# between two others must therefore hold an even number of fingers. Returns
# the column kinds (s or d), one more than the fingers.
proc column_kinds {row} {
    set count [llength $row]
    set first ""
    for {set j 1} {$j < $count} {incr j} {
        if {[lindex $row $j] ne [lindex $row [expr {$j - 1}]]} {
            if {$first eq ""} {
                set first $j
            } elseif {($j - $first) % 2 != 0} {
                error "row '$row': a run of [lindex $row [expr {$j - 1}]] between other devices has an odd\
                       number of fingers, so source and drain cannot alternate"
            }
        }
    }
    if {$first eq ""} {
        set first 0
    }
    set kinds {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend kinds [expr {($j - $first) % 2 == 0 ? "s" : "d"}]
    }
    return $kinds
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

# spec holds: leaf, rows (lists of device names), drain (device -> net),
# gate (device -> net), source (net), name, out_dir, leaf_dir, generator.
# Returns a dict of the figures of the layout.
proc build_array {spec} {
    global route ring unit rule
    set kind [leaf_kind [dict get $spec leaf]]
    set name [cell_name [dict get $spec name]]
    set leaf_dir [dict get $spec leaf_dir]
    set rows [dict get $spec rows]
    set drain [dict get $spec drain]
    set gate [dict get $spec gate]
    set source [dict get $spec source]
    foreach cell [list [dict get $kind unit] [dict get $kind dummy] \
                      ring_[dict get $kind ring]_edge ring_[dict get $kind ring]_corner] {
        leaf_file $leaf_dir $cell
    }
    if {[dict get $kind dnw]} {
        leaf_file $leaf_dir ring_n_edge
        leaf_file $leaf_dir ring_n_corner
    }
    set size [dict get $kind size]
    set w $unit(${size}_w)
    set l $unit(${size}_l)
    set pitch [unit_pitch $l]

    # column kinds and nets of every row, checked before anything is drawn
    set row_columns {}
    foreach row $rows {
        foreach device $row {
            if {![dict exists $drain $device] || ![dict exists $gate $device]} {
                error "device '$device' has no drain or gate net"
            }
        }
        set kinds [column_kinds $row]
        set nets {}
        for {set j 0} {$j <= [llength $row]} {incr j} {
            set left [lindex $row [expr {$j - 1}]]
            set right [lindex $row $j]
            set device [expr {$right ne "" ? $right : $left}]
            lappend nets [expr {[lindex $kinds $j] eq "s" ? $source : [dict get $drain $device]}]
        }
        lappend row_columns [list $kinds $nets]
    }

    # vertical plan of one row, from the bottom of its tracks
    set sd_nets [lsort -unique [concat $source [dict values $drain]]]
    set sd_nets [concat $source [lsearch -all -inline -not -exact $sd_nets $source]]
    set gate_nets [lsort -unique [dict values $gate]]
    set track_pitch [expr {$route(track_h) + $route(track_gap)}]
    set bottom_h [expr {[llength $sd_nets] * $track_pitch}]
    set diff_y [expr {$bottom_h + $route(first_gap)}]
    set pad_top [expr {$w + $rule(pc_diff) + $rule(licon) + 0.13}]
    set top_y [expr {$diff_y + $pad_top + $route(first_gap)}]
    set row_h [expr {$top_y + [llength $gate_nets] * $track_pitch + $route(row_gap)}]

    path search "+$leaf_dir"
    start_cell $name

    # fingers, dummies at both ends of each row
    set fingers_total [expr {[llength [lindex $rows 0]] + 2}]
    foreach row $rows {
        if {[llength $row] + 2 != $fingers_total} {
            error "rows of unequal length"
        }
    }
    set width [expr {$fingers_total * $pitch}]
    set x_end [expr {$width + $route(margin)}]
    set straps [expr {[llength $rows] > 1}]
    set strap_x $x_end
    foreach net [concat $sd_nets $gate_nets] {
        set strap($net) [expr {$strap_x + $route(strap_gap)}]
        set strap_x [expr {$strap($net) + $route(strap_w)}]
    }
    set track_x2 [expr {$straps ? $strap_x : $x_end}]
    set track_x1 [expr {-$route(margin)}]

    set labels {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        lassign [lindex $row_columns $r] kinds nets
        set y0 [expr {$r * $row_h}]
        set dy [expr {$y0 + $diff_y}]

        # tracks
        set index 0
        foreach net $sd_nets {
            set ty [expr {$y0 + $bottom_h - ($index + 1) * $track_pitch + $route(track_gap)}]
            set track($r,$net) [list $ty [expr {$ty + $route(track_h)}]]
            incr index
        }
        set index 0
        foreach net $gate_nets {
            set ty [expr {$y0 + $top_y + $index * $track_pitch}]
            set track($r,$net) [list $ty [expr {$ty + $route(track_h)}]]
            incr index
        }
        foreach net [concat $sd_nets $gate_nets] {
            lassign $track($r,$net) ty1 ty2
            rect m2 $track_x1 $ty1 $track_x2 $ty2
            if {$r == 0} {
                lappend labels $net [list $track_x1 $ty1 [expr {$track_x1 + 1.0}] $ty2]
            }
        }

        # dummy at each end, the right-hand one mirrored
        place [dict get $kind dummy] 0 0 $dy
        place [dict get $kind dummy] h [expr {$fingers_total * $pitch}] $dy

        # fingers between them; a finger is symmetric, so its source and drain
        # are set by the routing alone
        for {set i 0} {$i < [llength $row]} {incr i} {
            set device [lindex $row $i]
            set x [expr {($i + 1) * $pitch}]
            place [dict get $kind unit] 0 $x $dy

            # gate pad up to its track
            set gx [expr {$x + $pitch / 2.0}]
            set net [dict get $gate $device]
            lassign $track($r,$net) ty1 ty2
            via1_at $gx [expr {($ty1 + $ty2) / 2.0}]
            rect m1 [expr {$gx - 0.145}] [expr {$dy + $pad_top - 0.1}] [expr {$gx + 0.145}] $ty2
        }

        # columns of real fingers down to their tracks
        for {set j 0} {$j <= [llength $row]} {incr j} {
            set cx [expr {($j + 1) * $pitch}]
            set net [lindex $nets $j]
            lassign $track($r,$net) ty1 ty2
            via1_at $cx [expr {($ty1 + $ty2) / 2.0}]
            rect m1 [expr {$cx - 0.115}] $ty1 [expr {$cx + 0.115}] [expr {$dy + 0.1}]
        }
    }

    # straps join the tracks of one net over the rows
    if {$straps} {
        foreach net [concat $sd_nets $gate_nets] {
            set sx1 $strap($net)
            set sx2 [expr {$sx1 + $route(strap_w)}]
            lassign $track(0,$net) low
            lassign $track([expr {[llength $rows] - 1}],$net) - high
            rect m3 $sx1 [expr {$low - $route(strap_end)}] $sx2 [expr {$high + $route(strap_end)}]
            for {set r 0} {$r < [llength $rows]} {incr r} {
                lassign $track($r,$net) ty1 ty2
                via2_at [expr {($sx1 + $sx2) / 2.0}] [expr {($ty1 + $ty2) / 2.0}]
            }
        }
    }

    # content box and the rings around it
    set content [list [expr {$track_x1 - 0.2}] -0.2 [expr {$track_x2 + 0.2}] \
                      [expr {([llength $rows] - 1) * $row_h + $top_y + [llength $gate_nets] * $track_pitch}]]
    set ports [rings_around $kind $content]

    # labels
    set index 1
    foreach {net box} $labels {
        pin $net m2 {*}$box $index
        incr index
    }
    foreach {net box} $ports {
        rect m1 {*}$box
        pin $net m1 {*}$box $index
        incr index
    }

    # save, then the subcircuit
    file mkdir [dict get $spec out_dir]
    property generator [dict get $spec generator]
    select top cell
    box values 0 0 0 0
    set mag [file join [dict get $spec out_dir] $name.mag]
    save $mag
    drop_use_paths $mag
    set port_names [concat [lmap {net box} $labels {set net}] [lmap {net box} $ports {set net}]]
    write_array_spice $spec $kind $port_names $w $l
    return [dict create pitch $pitch fingers $fingers_total rows [llength $rows]]
}

proc via1_at {x y} {
    global route
    set half [expr {$route(via1) / 2.0}]
    set pad [expr {$route(via1_pad) / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

proc via2_at {x y} {
    global route
    set half [expr {$route(via2) / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

# Bulk ring around the content; for an array in deep n-well, the p+ ring
# taps the isolated p-well and an n+ ring with a wide n-well band closes the
# deep n-well. Returns the port boxes on metal1.
proc rings_around {kind content} {
    global ring route
    lassign $content cx1 cy1 cx2 cy2
    set pitch $ring(pitch)
    set band $ring(band)
    set type [dict get $kind ring]

    # opening in whole pitches, centred on the content
    set nx [expr {int(ceil(($cx2 - $cx1 + 2 * $route(margin)) / $pitch - 1e-9))}]
    set ny [expr {int(ceil(($cy2 - $cy1 + 2 * $route(margin)) / $pitch - 1e-9))}]
    set x0 [grid [expr {($cx1 + $cx2) / 2.0 - $nx * $pitch / 2.0 - $band}]]
    set y0 [grid [expr {($cy1 + $cy2) / 2.0 - $ny * $pitch / 2.0 - $band}]]
    set outer [list $x0 $y0 [expr {$x0 + $nx * $pitch + 2 * $band}] [expr {$y0 + $ny * $pitch + 2 * $band}]]
    set ports [list [dict get $kind bulk] [ring_pieces $type $x0 $y0 $nx $ny]]

    if {$type eq "n"} {
        rect nwell {*}$outer
    }
    if {![dict get $kind dnw]} {
        return $ports
    }

    # deep n-well: p-well hole, deep n-well and the n-well band over its edge
    set hole_gap 0.30
    set dnw_inside 1.03
    set nw_outside 0.40
    lassign $outer ox1 oy1 ox2 oy2
    set hx1 [expr {$ox1 - $hole_gap}]; set hy1 [expr {$oy1 - $hole_gap}]
    set hx2 [expr {$ox2 + $hole_gap}]; set hy2 [expr {$oy2 + $hole_gap}]
    set dx1 [expr {$hx1 - $dnw_inside}]; set dy1 [expr {$hy1 - $dnw_inside}]
    set dx2 [expr {$hx2 + $dnw_inside}]; set dy2 [expr {$hy2 + $dnw_inside}]
    set wx1 [expr {$dx1 - $nw_outside}]; set wy1 [expr {$dy1 - $nw_outside}]
    set wx2 [expr {$dx2 + $nw_outside}]; set wy2 [expr {$dy2 + $nw_outside}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell $wx1 $wy1 $hx1 $wy2
    rect nwell $hx2 $wy1 $wx2 $wy2
    rect nwell $hx1 $wy1 $hx2 $hy1
    rect nwell $hx1 $hy2 $hx2 $wy2

    # n+ ring on the band, its opening the hole rounded up to whole pitches
    set mx [expr {int(ceil(($hx2 - $hx1) / $pitch - 1e-9))}]
    set my [expr {int(ceil(($hy2 - $hy1) / $pitch - 1e-9))}]
    set nx0 [grid [expr {($hx1 + $hx2) / 2.0 - $mx * $pitch / 2.0 - $band}]]
    set ny0 [grid [expr {($hy1 + $hy2) / 2.0 - $my * $pitch / 2.0 - $band}]]
    if {$nx0 < $wx1 - 1e-9 || $ny0 < $wy1 - 1e-9} {
        error "the n+ ring leaves the n-well band of the deep n-well"
    }
    lappend ports nw [ring_pieces n $nx0 $ny0 $mx $my]
    return $ports
}

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

# One line for each finger, so that no multiplier is needed. The end dummies
# are poly stripes on field and form no device.
proc write_array_spice {spec kind ports w l} {
    set name [dict get $spec name]
    set model [dict get $kind model]
    set bulk [dict get $kind bulk]
    set size "w=[grid $w] l=[grid $l]"
    set drain [dict get $spec drain]
    set gate [dict get $spec gate]
    set source [dict get $spec source]
    set text "* $name.spice : written by [dict get $spec generator], do not edit\n"
    append text ".subckt $name [join $ports]\n"
    set count [dict create]
    foreach row [dict get $spec rows] {
        foreach device $row {
            dict incr count $device
            set d [dict get $drain $device]
            set g [dict get $gate $device]
            append text "x${device}_[dict get $count $device] $d $g $source $bulk $model $size\n"
        }
    }
    append text ".ends $name\n"
    write_text [file join [dict get $spec out_dir] $name.spice] $text
}
