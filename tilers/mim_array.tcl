# ------------------------------------------------------------------------------
# mim_array.tcl : two common-centroid MiM capacitors and a ring
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. leaves lib draw.tcl]
source [file join $here .. leaves lib mim.tcl]
source [file join $here lib common.tcl]

# Array sizes, um. Tiles of one row sit 1.6 um apart, where neighbours on
# different nets keep metal3 1.34 um from the other capacitor; rows sit 2.6 um
# apart for the buses between them.
set grid_mim(gap_x)    1.60
set grid_mim(gap_y)    2.60
set grid_mim(top_bus)  {0.40 1.00}
set grid_mim(tab)      {1.50 1.00}
set grid_mim(via2)     0.28
set grid_mim(bot_bus)  {1.54 1.96}
set grid_mim(side)     {2.40 3.00 3.60 4.20}
set grid_mim(ring_line) {4.80 5.40}

# Four rows in ABBA order, each of count/2 tiles, so that both capacitors
# have their centroid at the centre of the array
proc mim_rows {count} {
    if {![string is integer -strict $count]} {
        error "count is not a whole number: '$count'"
    }
    if {$count < 2} {
        error "count must be at least 2, found $count"
    }
    if {$count % 2} {
        error "four rows in ABBA order need an even count, found $count"
    }
    return {a b b a}
}

# The ring: dummy tiles with their plates tied, or a third capacitor whose
# top plates are joined on metal5 (port rt) and bottom plates on metal3 (rb)
proc ring_kind {value} {
    if {$value ni {dummy capacitor}} {
        error "unknown ring kind '$value' (dummy or capacitor)"
    }
    return $value
}

# Arguments: tiles of each capacitor, optionally the ring kind, cell name,
# output folder, leaf folder
proc tiler_main {arguments} {
    global mim grid_mim
    switch -- [llength $arguments] {
        4 {
            lassign $arguments count name out_dir leaf_dir
            set ring dummy
        }
        5 {
            lassign $arguments count ring name out_dir leaf_dir
        }
        default {
            error "usage: TILER_ARGS = {count ?ring? name out_dir leaf_dir}"
        }
    }
    set ring [ring_kind $ring]
    set rows [mim_rows $count]
    set name [cell_name $name]
    set ring_tile [expr {$ring eq "dummy" ? "mim_tile_dummy" : "mim_tile_ring"}]
    leaf_file $leaf_dir mim_tile
    leaf_file $leaf_dir $ring_tile

    set side $mim(side)
    set encl $mim(m3_encl)
    set px [expr {$side + $grid_mim(gap_x)}]
    set py [expr {$side + $grid_mim(gap_y)}]
    set nrows [llength $rows]
    set ncols [expr {$count / 2}]

    path search "+$leaf_dir"
    start_cell $name

    # ring, each tile's tab or pad turned away from the array
    for {set r -1} {$r <= $nrows} {incr r} {
        for {set c -1} {$c <= $ncols} {incr c} {
            set x [expr {$c * $px}]
            set y [expr {$r * $py}]
            if {$c == -1} {
                place $ring_tile 0 $x $y
            } elseif {$c == $ncols} {
                place $ring_tile h [expr {$x + $side}] $y
            } elseif {$r == -1} {
                place $ring_tile 270 [expr {$x + $side}] $y
            } elseif {$r == $nrows} {
                place $ring_tile 90 $x [expr {$y + $side}]
            } else {
                continue
            }
        }
    }

    # ring bottom plates joined around the ring on metal3
    for {set c -1} {$c < $ncols} {incr c} {
        foreach r [list -1 $nrows] {
            set x1 [expr {$c * $px + $side + $encl}]
            set y [expr {$r * $py}]
            rect m3 $x1 [expr {$y - $encl}] [expr {$x1 + $grid_mim(gap_x) - 2 * $encl}] [expr {$y + $side + $encl}]
        }
    }
    for {set r -1} {$r < $nrows} {incr r} {
        foreach c [list -1 $ncols] {
            set x [expr {$c * $px}]
            set y1 [expr {$r * $py + $side + $encl}]
            rect m3 [expr {$x - $encl}] $y1 [expr {$x + $side + $encl}] [expr {$y1 + $grid_mim(gap_y) - 2 * $encl}]
        }
    }

    # side lines: a on the left, b on the right; top plates on metal4, bottom
    # plates on metal2
    lassign $grid_mim(side) s1 s2 s3 s4
    set left [expr {-$px - $encl}]
    set right [expr {$ncols * $px + $side + $encl}]
    set y_low [expr {-$py}]
    set y_high [expr {$nrows * $py + $side}]
    set line(a,top) [list [expr {$left - $s2}] $y_low [expr {$left - $s1}] $y_high]
    set line(a,bot) [list [expr {$left - $s4}] $y_low [expr {$left - $s3}] $y_high]
    set line(b,top) [list [expr {$right + $s1}] $y_low [expr {$right + $s2}] $y_high]
    set line(b,bot) [list [expr {$right + $s3}] $y_low [expr {$right + $s4}] $y_high]
    rect m4 {*}$line(a,top)
    rect m2 {*}$line(a,bot)
    rect m4 {*}$line(b,top)
    rect m2 {*}$line(b,bot)

    # ring capacitor: metal5 through the pads of the ring tiles, and a spur
    # down to a metal4 line right of the b lines
    if {$ring eq "capacitor"} {
        set pad $mim(ring_pad)
        set half [expr {$mim(m5_w) / 2.0}]
        set x5(left)   [expr {-$px - $pad}]
        set x5(right)  [expr {$ncols * $px + $side + $pad}]
        set y5(bottom) [expr {-$py - $pad}]
        set y5(top)    [expr {$nrows * $py + $side + $pad}]
        foreach x [list $x5(left) $x5(right)] {
            rect m5 [expr {$x - $half}] [expr {$y5(bottom) - $half}] [expr {$x + $half}] [expr {$y5(top) + $half}]
        }
        foreach y [list $y5(bottom) $y5(top)] {
            rect m5 [expr {$x5(left) - $half}] [expr {$y - $half}] [expr {$x5(right) + $half}] [expr {$y + $half}]
        }
        lassign $grid_mim(ring_line) r1 r2
        set line(r,top) [list [expr {$right + $r1}] $y_low [expr {$right + $r2}] $y_high]
        rect m4 {*}$line(r,top)
        set spur_x [expr {$right + ($r1 + $r2) / 2.0}]
        set spur_y [expr {($y_low + $y_high) / 2.0}]
        rect m5 [expr {$x5(right) - $half}] [expr {$spur_y - $half}] [expr {$spur_x + $half}] [expr {$spur_y + $half}]
        set via [expr {$mim(via4) / 2.0}]
        rect via4 [expr {$spur_x - $via}] [expr {$spur_y - $via}] [expr {$spur_x + $via}] [expr {$spur_y + $via}]
    }

    # active rows
    lassign $grid_mim(top_bus) tb1 tb2
    lassign $grid_mim(tab) tab_bottom tab_width
    lassign $grid_mim(bot_bus) bb1 bb2
    for {set r 0} {$r < $nrows} {incr r} {
        set chain [lindex $rows $r]
        set y [expr {$r * $py}]
        set row_x2 [expr {($ncols - 1) * $px + $side}]

        # buses: top plates in the gap above the row, bottom plates in the
        # gap below it, each running out to its side line
        set top_y1 [expr {$y + $side + $tb1}]
        set top_y2 [expr {$y + $side + $tb2}]
        set bot_y1 [expr {$y - $grid_mim(gap_y) + $bb1}]
        set bot_y2 [expr {$y - $grid_mim(gap_y) + $bb2}]
        if {$chain eq "a"} {
            rect m4 [lindex $line(a,top) 0] $top_y1 $row_x2 $top_y2
            rect m2 [lindex $line(a,bot) 0] $bot_y1 $row_x2 $bot_y2
        } else {
            rect m4 0 $top_y1 [lindex $line(b,top) 2] $top_y2
            rect m2 0 $bot_y1 [lindex $line(b,bot) 2] $bot_y2
        }

        for {set c 0} {$c < $ncols} {incr c} {
            set x [expr {$c * $px}]
            place mim_tile 0 $x $y

            # neighbours in a row share their bottom plate
            if {$c < $ncols - 1} {
                rect m3 [expr {$x + $side + $encl}] [expr {$y - $encl}] \
                         [expr {$x + $px - $encl}] [expr {$y + $side + $encl}]
            }

            # top plate: the contact strip runs up to the bus
            set sx1 [expr {$x + $mim(via_inset) - $mim(m4_encl)}]
            set sx2 [expr {$sx1 + $mim(strip) + 2 * $mim(m4_encl)}]
            rect m4 $sx1 [expr {$y + $side - $mim(via_inset)}] $sx2 $top_y2

            # bottom plate: a tab runs down to a via2 on the bus
            set cx [expr {$x + $side / 2.0}]
            set half [expr {$tab_width / 2.0}]
            rect m3 [expr {$cx - $half}] [expr {$y - $grid_mim(gap_y) + $tab_bottom}] \
                     [expr {$cx + $half}] [expr {$y - $encl}]
            set vy [expr {($bot_y1 + $bot_y2) / 2.0}]
            set vh [expr {$grid_mim(via2) / 2.0}]
            rect via2 [expr {$cx - $vh}] [expr {$vy - $vh}] [expr {$cx + $vh}] [expr {$vy + $vh}]
        }
    }

    # labels
    set index 1
    foreach {net layer box} [list ta m4 $line(a,top) ba m2 $line(a,bot) tb m4 $line(b,top) bb m2 $line(b,bot)] {
        lassign $box x1 y1 x2 y2
        pin $net $layer $x1 $y1 $x2 [expr {$y1 + 1.0}] $index
        incr index
    }
    set dx [expr {-$px}]
    set dy [expr {-$py}]
    set ring_ports [expr {$ring eq "dummy" ? "dum" : "rb rt"}]
    pin [lindex $ring_ports 0] m3 [expr {$dx - $encl}] [expr {$dy - $encl}] [expr {$dx + 1.0}] $dy $index
    if {$ring eq "capacitor"} {
        lassign $line(r,top) x1 y1 x2 y2
        pin rt m4 $x1 $y1 $x2 [expr {$y1 + 1.0}] [incr index]
    }

    file mkdir $out_dir
    property generator tilers/mim_array.tcl
    select top cell
    box values 0 0 0 0
    set mag [file join $out_dir $name.mag]
    save $mag
    drop_use_paths $mag

    # subcircuit: one line for each tile, top plate first
    set size "w=[grid $side] l=[grid $side]"
    set model sky130_fd_pr__cap_mim_m3_1
    set text "* $name.spice : written by tilers/mim_array.tcl, do not edit\n"
    append text ".subckt $name ta ba tb bb $ring_ports\n"
    set k 0
    foreach chain $rows {
        for {set c 0} {$c < $ncols} {incr c} {
            incr k
            append text "xc${chain}_$k t$chain b$chain $model $size\n"
        }
    }
    set dummies [expr {($nrows + 2) * ($ncols + 2) - $nrows * $ncols}]
    for {set k 1} {$k <= $dummies} {incr k} {
        if {$ring eq "dummy"} {
            append text "xdummy_$k dum dum $model $size\n"
        } else {
            append text "xring_$k rt rb $model $size\n"
        }
    }
    append text ".ends $name\n"
    write_text [file join $out_dir $name.spice] $text
    puts "mim_array: $name, $count tiles each in $nrows rows ([string toupper [join $rows {}]]) of $ncols,\
          $dummies [expr {$ring eq "dummy" ? "dummy tiles" : "ring capacitor tiles"}]"
}
