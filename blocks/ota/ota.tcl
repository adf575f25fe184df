# ------------------------------------------------------------------------------
# ota.tcl : OTA layout placed and routed from tiler instances
# ------------------------------------------------------------------------------

set here [file normalize [file dirname [info script]]]
source [file join $here .. .. leaves lib draw.tcl]
source [file join $here .. .. tilers lib common.tcl]
source [file join $here .. lib route.tcl]
set script_name ota.tcl

# Bus sizes, um. Lanes run on metal3 over the instances, which hold no
# metal3, and end on metal4 buses below the instances.
set route(bus_w)      0.40
set route(bus_pitch)  1.00
set route(bus_top)    1.20
set route(pin_len)    2.00

# Spacing of instance boxes, um: n-wells of different nets (1.27 um), a
# p-well hole of two deep n-well rings, an n-well and the deep n-well region
# (4.5 um from the deep n-well, which lies 0.4 um inside the region), and
# anything beside a p+ ring on the substrate
set gap(pp)   1.40
set gap(dd)   0.50
set gap(pd)   4.30
set gap(any)  2.00
set dnw_inset 0.40

# Bus order: the ports first, in the schematic's order
set bus_order {inp inn outp outn vcm iref vdd vss xp xn vbp vbn pbias tail cmd sense zc}

# Floorplan: stacks from left to right, instances from the bottom up. Stacks
# of kind d share one deep n-well region. The capacitor ota_c1 sits above the
# stacks marked under_c1, its ports routed down past their left and right.
set stacks {
    {p {xff_p}}
    {p {xsecond_p}}
    {p {xmain_p xdiode_p xreplica}}
    {p {xcross_p xcmfb}}
    {d {xsecond_n xff_n xmain_n xdiode_n}}
    {d {xcross_n xclamp_p xclamp_n xref xload}}
    {x {xsense} under_c1}
    {p {xtail} under_c1}
}
set c1_instance xc1
set c1_left  6.60
set c1_right 3.00

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc build_ota {schematic tile_dir leaf_dir out_dir} {
    global route gap dnw_inset bus_order stacks c1_instance c1_left c1_right
    lassign [read_schematic $schematic ota] top_ports instances

    # every instance in the floorplan once
    set placed {}
    foreach stack $stacks {
        lappend placed {*}[lindex $stack 1]
    }
    lappend placed $c1_instance
    foreach name [dict keys $instances] {
        if {$name ni $placed} {
            fail "instance $name of the schematic has no place in the floorplan"
        }
    }
    foreach name $placed {
        if {![dict exists $instances $name]} {
            fail "floorplan instance $name is not in the schematic"
        }
    }

    # ports, nets, labels and boxes of each instance
    path search "+$tile_dir:$leaf_dir"
    foreach name $placed {
        lassign [dict get $instances $name] cell nets
        set ports [read_ports [file join $tile_dir $cell.spice] $cell]
        if {[llength $ports] != [llength $nets]} {
            fail "$name: $cell has [llength $ports] ports, the schematic gives [llength $nets] nets"
        }
        lassign [read_layout [file join $tile_dir $cell.mag]] labels metal2
        load $cell -silent
        select top cell
        set info($name,cell) $cell
        set info($name,box) [lmap v [box values] {expr {$v / 200.0}}]
        set info($name,labels) $labels
        set info($name,metal2) $metal2
        set info($name,nets) [dict create]
        foreach port $ports net $nets {
            if {![dict exists $labels $port]} {
                fail "$cell has no label for its port $port"
            }
            dict set info($name,nets) $port $net
        }
    }
    foreach net $top_ports {
        if {$net ni $bus_order} {
            fail "port $net has no bus"
        }
    }

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------
    set x 0.0
    set previous ""
    set stack_spans {}
    set dnw_stacks {}
    set under_c1 {}
    foreach stack $stacks {
        lassign $stack kind names flag
        if {$previous ne ""} {
            set x [expr {$x + [stack_gap $previous $kind]}]
        }
        if {$flag eq "under_c1" && [llength $under_c1] == 0} {
            set c1_x $x
            set x [expr {$x + $c1_left}]
        }
        set y 0.0
        set width 0.0
        set below ""
        foreach name $names {
            lassign $info($name,box) bx1 by1 bx2 by2
            if {$below ne ""} {
                set y [expr {$y + [stack_gap $below $kind]}]
            }
            set info($name,at) [list $x $y]
            set y [expr {$y + $by2 - $by1}]
            set width [expr {max($width, $bx2 - $bx1)}]
            set below $kind
        }
        set span [list $x [expr {$x + $width}] $y]
        lappend stack_spans [list $kind $names $span]
        if {$kind eq "d"} {
            lappend dnw_stacks $span
        }
        if {$flag eq "under_c1"} {
            lappend under_c1 $span
        }
        set x [expr {$x + $width}]
        set previous $kind
    }

    # capacitor over the marked stacks
    lassign $info($c1_instance,box) cx1 cy1 cx2 cy2
    set c1_top 0.0
    set c1_end 0.0
    foreach span $under_c1 {
        set c1_top [expr {max($c1_top, [lindex $span 2])}]
        set c1_end [expr {max($c1_end, [lindex $span 1])}]
    }
    if {$c1_end > $c1_x + $cx2 - $cx1 - $c1_right} {
        fail "the stacks under $c1_instance reach past its right-hand ports"
    }
    set info($c1_instance,at) [list $c1_x [expr {$c1_top + $gap(any)}]]

    # instances
    start_cell ota
    foreach name $placed {
        lassign $info($name,box) bx1 by1
        lassign $info($name,at) ax ay
        set info($name,dx) [expr {$ax - $bx1}]
        set info($name,dy) [expr {$ay - $by1}]
        box values 0 0 0 0
        getcell $info($name,cell) child 0 0 parent [um $info($name,dx)] [um $info($name,dy)]
        identify $name
    }

    # ------------------------------------------------------------------
    # Deep n-well region
    # ------------------------------------------------------------------
    dnw_region $dnw_stacks info

    # ------------------------------------------------------------------
    # Lanes and their connections
    # ------------------------------------------------------------------
    set bus_y [dict create]
    set index 0
    foreach net $bus_order {
        dict set bus_y $net [expr {-$route(bus_top) - $index * $route(bus_pitch)}]
        incr index
    }
    set drops {}
    foreach stack $stack_spans {
        lassign $stack kind names span
        lassign $span sx1 sx2
        set nets {}
        foreach name $names {
            foreach net [dict values $info($name,nets)] {
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
        set nets [lsort -command [list bus_rank $bus_order] $nets]
        set lane_x [lanes $sx1 $sx2 $nets]
        set top [dict create]
        foreach name $names {
            set dx $info($name,dx)
            set dy $info($name,dy)
            dict for {port net} $info($name,nets) {
                set lx [dict get $lane_x $net]
                lassign [dict get $info($name,labels) $port] layer x1 y1 x2 y2
                set x1 [expr {$x1 + $dx}]; set x2 [expr {$x2 + $dx}]
                set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}]
                set yc [expr {($y1 + $y2) / 2.0}]
                switch -- $layer {
                    metal2 {
                        # a track: run it out to the lane where the lane lies beyond it
                        set end [expr {[track_end $info($name,metal2) [lmap v [lrange [dict get \
                            $info($name,labels) $port] 1 4] {set v}]] + $dx}]
                        if {$lx < $x1 + $route(m2_over)} {
                            m2_run $lx $x1 $yc
                        } elseif {$lx > $end - $route(m2_over)} {
                            m2_run $end $lx $yc
                        }
                        via2 $lx $yc
                        set ys [list $yc]
                    }
                    metal1 {
                        set ys [m1_port $info($name,cell) $port $x1 $y1 $x2 $y2 $lx]
                    }
                    default {
                        fail "$name: port $port is labelled on $layer"
                    }
                }
                foreach yv $ys {
                    if {![dict exists $top $net] || $yv > [dict get $top $net]} {
                        dict set top $net $yv
                    }
                }
            }
        }
        dict for {net lx} $lane_x {
            lappend drops [list $net $lx [dict get $top $net]]
        }
    }

    # capacitor ports straight down
    set dx $info($c1_instance,dx)
    set dy $info($c1_instance,dy)
    dict for {port net} $info($c1_instance,nets) {
        lassign [dict get $info($c1_instance,labels) $port] layer x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0 + $dx}]
        set yc [expr {($y1 + $y2) / 2.0 + $dy}]
        switch -- $layer {
            metal4  { via3 $xc $yc }
            metal2  { via2 $xc $yc }
            metal3  {
                set xc [expr {$x1 + $dx + $route(lane_w) / 2.0}]
                set yc [expr {$y2 + $dy}]
            }
            default { fail "$c1_instance: port $port is labelled on $layer" }
        }
        lappend drops [list $net $xc $yc]
    }

    # lanes down to their buses
    set bus_ends [dict create]
    foreach drop $drops {
        lassign $drop net lx ytop
        set yb [dict get $bus_y $net]
        set half [expr {$route(lane_w) / 2.0}]
        rect m3 [expr {$lx - $half}] [expr {$yb - $half}] [expr {$lx + $half}] [expr {$ytop + $half}]
        via3 $lx $yb
        if {[dict exists $bus_ends $net]} {
            lassign [dict get $bus_ends $net] low high
            dict set bus_ends $net [list [expr {min($low, $lx)}] [expr {max($high, $lx)}]]
        } else {
            dict set bus_ends $net [list $lx $lx]
        }
    }

    # buses; the ports reach the left edge for their pins
    set index 1
    set half [expr {$route(bus_w) / 2.0}]
    foreach net $bus_order {
        if {![dict exists $bus_ends $net]} {
            fail "net $net reaches no instance"
        }
        lassign [dict get $bus_ends $net] low high
        set yb [dict get $bus_y $net]
        if {$net in $top_ports} {
            set low [expr {-$route(pin_len)}]
        }
        rect m4 [expr {$low - $half}] [expr {$yb - $half}] [expr {$high + $half}] [expr {$yb + $half}]
    }
    foreach net $top_ports {
        set yb [dict get $bus_y $net]
        pin $net m4 [expr {-$route(pin_len) - $half}] [expr {$yb - $half}] \
            [expr {-$route(pin_len) + 1.0}] [expr {$yb + $half}] $index
        incr index
    }

    save_block ota $out_dir blocks/ota/ota.tcl [llength $placed]
}

# Spacing between two instance kinds
proc stack_gap {a b} {
    global gap
    set pair [lsort [list $a $b]]
    switch -- [join $pair ""] {
        pp      { return $gap(pp) }
        dd      { return $gap(dd) }
        dp      { return $gap(pd) }
        default { return $gap(any) }
    }
}

proc bus_rank {order a b} {
    return [expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}]
}

# Lane centres spread evenly over a stack
proc lanes {x1 x2 nets} {
    global route
    set count [llength $nets]
    set first [expr {$x1 + $route(lane_edge)}]
    set last [expr {$x2 - $route(lane_edge)}]
    set step [expr {$count > 1 ? ($last - $first) / ($count - 1) : 0.0}]
    if {$count > 1 && $step < $route(lane_pitch)} {
        fail "[llength $nets] lanes do not fit between $x1 and $x2 um"
    }
    set step [expr {min($step, 2.0)}]
    set lane_x [dict create]
    set index 0
    foreach net $nets {
        dict set lane_x $net [grid [expr {$first + $index * $step}]]
        incr index
    }
    return $lane_x
}

# A port on metal1: a ring's band or a resistor's end. Returns the heights
# of the metal2 runs that reach its lane.
proc m1_port {cell port x1 y1 x2 y2 lx} {
    if {$y2 - $y1 > 1.0} {
        # resistor end: one run for each end, at its own height. The ends of
        # chain e sit on the lower heads, where the two upper heights clear
        # the metal2 track that joins chain a.
        set slots {a0 0 b0 1 b1 2 a1 3 e0 2 e1 3}
        if {![dict exists $slots $port]} {
            fail "$cell: metal1 port $port is neither a ring nor a resistor end"
        }
        set order [dict get $slots $port]
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {$y1 + 0.26 + $order * 0.50}]
        via1 $xc $yc
        m2_run $xc $lx $yc
        via2 $lx $yc
        return [list $yc]
    }
    set xc [expr {$x1 + 0.50}]
    if {abs($xc - $lx) < 0.50} {
        set xc [expr {$lx + 0.50}]
    }
    set yc [expr {($y1 + $y2) / 2.0}]
    via1 $xc $yc
    m2_run $xc $lx $yc
    via2 $lx $yc
    return [list $yc]
}

# One deep n-well under the stacks of kind d, n-well over all of it that no
# instance covers, and the deep n-well 0.4 um inside its edge
proc dnw_region {spans info_name} {
    upvar $info_name info
    global dnw_inset
    if {[llength $spans] == 0} {
        return
    }
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] x1 x2 top
        set left_in [expr {$i > 0 ? 0.0 : $dnw_inset}]
        if {$i < $count - 1} {
            # the column reaches the next stack; a bridge joins the two wells
            lassign [lindex $spans [expr {$i + 1}]] x2 - next_top
            if {$next_top > $top} {
                fail "a deep n-well stack must not be taller than the one on its left"
            }
            rect dnwell [expr {$x2 - $dnw_inset}] $dnw_inset $x2 [expr {$next_top - $dnw_inset}]
        }
        rect dnwell [expr {$x1 + $left_in}] $dnw_inset [expr {$x2 - $dnw_inset}] [expr {$top - $dnw_inset}]
        nwell_fill $x1 $x2 $top info
    }
}

# n-well over a column where no instance lies
proc nwell_fill {x1 x2 top info_name} {
    upvar $info_name info
    set boxes {}
    foreach name [array names info *,at] {
        set name [lindex [split $name ,] 0]
        lassign $info($name,at) ax ay
        lassign $info($name,box) bx1 by1 bx2 by2
        set bx2 [expr {$ax + $bx2 - $bx1}]
        set by2 [expr {$ay + $by2 - $by1}]
        if {$ax >= $x1 - 1e-6 && $ax < $x2 && $ay < $top} {
            lappend boxes [list $ax $ay $bx2 $by2]
        }
    }
    set boxes [lsort -real -index 1 $boxes]
    set y 0.0
    foreach box $boxes {
        lassign $box bx1 by1 bx2 by2
        if {$by1 > $y + 1e-6} {
            rect nwell $x1 $y $x2 $by1
        }
        if {$bx1 > $x1 + 1e-6} {
            rect nwell $x1 $by1 $bx1 $by2
        }
        if {$bx2 < $x2 - 1e-6} {
            rect nwell $bx2 $by1 $x2 $by2
        }
        set y $by2
    }
    if {$top > $y + 1e-6} {
        rect nwell $x1 $y $x2 $top
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Magic keeps running after a script error, so the block is built under catch
# and the exit status carries the result to make.
if {[catch {
    foreach name {OTA_SCHEMATIC TILE_DIR LEAF_DIR BLOCK_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    build_ota $env(OTA_SCHEMATIC) $env(TILE_DIR) $env(LEAF_DIR) $env(BLOCK_DIR)
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
