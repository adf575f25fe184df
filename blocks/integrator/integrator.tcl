# ------------------------------------------------------------------------------
# integrator.tcl : integrator layout from the OTA and tiler instances
# ------------------------------------------------------------------------------

set here [file normalize [file dirname [info script]]]
source [file join $here .. .. leaves lib draw.tcl]
source [file join $here .. .. tilers lib common.tcl]
source [file join $here .. lib route.tcl]
set script_name integrator.tcl

# Routing sizes, um. Stubs and lanes run on metal3, tracks on metal4.
set route(column_edge) 0.40
set route(escape_w)    0.30
set route(via_step)    0.50
set route(escape_up)   2.45
set route(escape_down) -0.70
set route(track_w)     0.40
set route(track_pitch) 1.00
set route(channel_gap) 1.50
set route(pin_len)     1.00

# Spacing of blocks, um
set gap(block)   3.00
set gap(driver)  1.40
set gap(rows)    2.00

# Tracks of the three channels, bottom up in each. The bottom channel lies
# between cap1 and the OTA, the middle one above the resistor array, the top
# one above the drivers.
set bottom_tracks {vss vdd iref vcm outn outp vgn vgp}
set middle_tracks {inn inp tn6 tp6 tn5 tp5 tn4 tp4 tn3 tp3 tn2 tp2 tn1 tp1}
set top_tracks    {vss vrefn vrefp dn6 dp6 dn5 dp5 dn4 dp4 dn3 dp3 dn2 dp2 dn1 dp1}

# Ports labelled at the left end of the bottom channel; the rest at the right
set left_ports {vss vdd iref vcm outn outp}

# ------------------------------------------------------------------------------
# Placement helpers
# ------------------------------------------------------------------------------

# Magic's orientations as maps of a point; 90 turns clockwise
proc turn {orient x y} {
    switch -- $orient {
        0       { return [list $x $y] }
        90      { return [list $y [expr {-$x}]] }
        180     { return [list [expr {-$x}] [expr {-$y}]] }
        270     { return [list [expr {-$y}] $x] }
        v       { return [list $x [expr {-$y}]] }
        h       { return [list [expr {-$x}] $y] }
        default { fail "unknown orientation $orient" }
    }
}

proc turn_box {orient box} {
    lassign $box x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] ax ay
    lassign [turn $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Reads a cell's box and labels once
proc cell_data {cell dirs} {
    global cell_cache
    if {[info exists cell_cache($cell)]} {
        return $cell_cache($cell)
    }
    set path ""
    foreach dir $dirs {
        if {[file readable [file join $dir $cell.mag]]} {
            set path [file join $dir $cell.mag]
            break
        }
    }
    if {$path eq ""} {
        fail "no layout of $cell in [join $dirs {, }]"
    }
    lassign [read_layout $path] labels metal2
    load $cell -silent
    select top cell
    set box [lmap v [box values] {expr {$v / 200.0}}]
    set cell_cache($cell) [list $box $labels $metal2]
    return $cell_cache($cell)
}

# Places an instance with its turned box's lower left corner at x y, and
# keeps its box and its port boxes in the parent's coordinates
proc place_at {name cell orient x y dirs} {
    global inst
    lassign [cell_data $cell $dirs] box labels metal2
    lassign [turn_box $orient $box] tx1 ty1 tx2 ty2
    set ox [expr {$x - $tx1}]
    set oy [expr {$y - $ty1}]
    set inst($name,box) [list $x $y [expr {$x + $tx2 - $tx1}] [expr {$y + $ty2 - $ty1}]]
    set ports [dict create]
    dict for {port label} $labels {
        lassign $label layer lx1 ly1 lx2 ly2
        lassign [turn_box $orient [list $lx1 $ly1 $lx2 $ly2]] bx1 by1 bx2 by2
        dict set ports $port [list $layer [expr {$bx1 + $ox}] [expr {$by1 + $oy}] \
            [expr {$bx2 + $ox}] [expr {$by2 + $oy}]]
    }
    set inst($name,ports) $ports
    set inst($name,metal2) [lmap rect $metal2 {
        lassign [turn_box $orient $rect] a b c d
        list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]
    }]
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $ox] [um $oy]
    } else {
        getcell $cell $orient child 0 0 parent [um $ox] [um $oy]
    }
    identify $name
    return $inst($name,box)
}

proc port_box {name port} {
    global inst
    if {![dict exists $inst($name,ports) $port]} {
        fail "$name has no port $port"
    }
    return [dict get $inst($name,ports) $port]
}

# ------------------------------------------------------------------------------
# Routing helpers
# ------------------------------------------------------------------------------

# Rises from a port at x y on its layer to metal3. A via2 painted over a via1
# in the same cell is clipped by Magic and loses its cut, so from metal1 the
# via2 steps aside by via_step towards the lane's far end.
proc up_to_m3 {layer x y {toward ""}} {
    global route
    switch -- $layer {
        metal1 {
            set step [expr {($toward ne "" && $toward < $y) ? -$route(via_step) : $route(via_step)}]
            set y2 [expr {$y + $step}]
            via1 $x $y
            rect m2 [expr {$x - 0.23}] [expr {min($y, $y2) - 0.23}] [expr {$x + 0.23}] [expr {max($y, $y2) + 0.23}]
            via2 $x $y2
            set half [expr {$route(lane_w) / 2.0}]
            rect m3 [expr {$x - $half}] [expr {min($y, $y2) - $half}] [expr {$x + $half}] [expr {max($y, $y2) + $half}]
        }
        metal2 {
            via2 $x $y
            square m2 $x $y [expr {$route(via2) + 2 * 0.09}]
        }
        metal3  { }
        metal4  { via3 $x $y }
        default { fail "a port on $layer cannot be reached" }
    }
    square m3 $x $y $route(lane_w)
}

# A metal3 run from x y1 to x y2, a via3 at the track end
proc lane {x y1 y2} {
    global route
    set half [expr {$route(lane_w) / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    via3 $x $y2
}

# Remembers the reach of a track
proc reach {channel net x} {
    global tracks
    if {[info exists tracks($channel,$net)]} {
        lassign $tracks($channel,$net) low high
        set tracks($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set tracks($channel,$net) [list $x $x]
    }
}

# Port of an instance to a track: up from the port, then along metal3. An
# escape first runs the port's metal1 that far along y, past the metal2 that
# lies beside the port inside the instance.
proc drop {channel net name port track_y {escape 0.0}} {
    global route
    lassign [port_box $name $port] layer x1 y1 x2 y2
    # centres on the 5 nm grid, so that no via edge falls between grid points
    set x [grid [expr {($x1 + $x2) / 2.0}]]
    set y [grid [expr {($y1 + $y2) / 2.0}]]
    if {$escape != 0.0} {
        if {$layer ne "metal1"} {
            fail "$name: an escape needs a metal1 port, $port is on $layer"
        }
        set end [expr {$y + $escape}]
        set half [expr {$route(escape_w) / 2.0}]
        rect m1 [expr {$x - $half}] [expr {min($y, $end)}] [expr {$x + $half}] [expr {max($y, $end)}]
        set y $end
    }
    up_to_m3 $layer $x $y $track_y
    lane $x $y $track_y
    reach $channel $net $x
}

# Lanes over a column of driver instances at the lane pitch. The lanes that
# run down into the middle channel are placed first, a pitch clear of every
# resistor stub below them, and the others fill the places left.
proc column_lanes {x1 x2 nets down avoid} {
    global route
    set first [expr {$x1 + $route(column_edge)}]
    set last [expr {$x2 - $route(column_edge)}]
    set taken {}
    set lanes [dict create]
    foreach pass {down up} {
        foreach net $nets {
            if {($pass eq "down") != ($net in $down)} {
                continue
            }
            set blocked [expr {$pass eq "down" ? [concat $avoid $taken] : $taken}]
            set found ""
            for {set x $first} {$x <= $last + 1e-6} {set x [expr {$x + 0.05}]} {
                set clear 1
                foreach other $blocked {
                    if {abs($other - $x) < $route(lane_pitch) - 1e-6} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set found [grid $x]
                    break
                }
            }
            if {$found eq ""} {
                fail "no place for the lane $net between $x1 and $x2 um"
            }
            dict set lanes $net $found
            lappend taken $found
        }
    }
    return $lanes
}

# An instance port reaches its lane at x: a track by a via2, a ring band by a
# via1 and a metal2 run. Returns the height of the joint.
proc to_lane {name port x} {
    global inst route
    lassign [port_box $name $port] layer x1 y1 x2 y2
    set yc [grid [expr {($y1 + $y2) / 2.0}]]
    switch -- $layer {
        metal2 {
            set end [track_end $inst($name,metal2) [list $x1 $y1 $x2 $y2]]
            if {$x < $x1 + $route(m2_over)} {
                m2_run $x $x1 $yc
            } elseif {$x > $end - $route(m2_over)} {
                m2_run $end $x $yc
            }
            via2 $x $yc
        }
        metal1 {
            # the via1 keeps clear of the lane's via2 along the ring band
            set xv [expr {$x1 + 0.50}]
            if {abs($xv - $x) < $route(via_step)} {
                set xv [expr {$x + $route(via_step)}]
            }
            via1 $xv $yc
            m2_run $xv $x $yc
            via2 $x $yc
        }
        default { fail "$name: port $port is labelled on $layer" }
    }
    return $yc
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc build_integrator {schematic block_dir tile_dir leaf_dir out_dir} {
    global route gap bottom_tracks middle_tracks top_tracks left_ports inst tracks
    lassign [read_schematic $schematic integrator] top_ports instances
    set dirs [list $block_dir $tile_dir $leaf_dir]
    path search "+[join $dirs :]"

    # nets of every instance port, from the schematic
    set expected {xota xcap1 xres}
    for {set k 1} {$k <= 6} {incr k} {
        lappend expected xdrv_n$k xdrv_p$k
    }
    foreach name [dict keys $instances] {
        if {$name ni $expected} {
            fail "instance $name of the schematic has no place in the floorplan"
        }
    }
    foreach name $expected {
        if {![dict exists $instances $name]} {
            fail "floorplan instance $name is not in the schematic"
        }
        lassign [dict get $instances $name] cell nets
        set path [file join $tile_dir $cell.spice]
        if {$cell eq "ota"} {
            set path [file join $block_dir ota.spice]
        }
        set ports [read_ports $path $cell]
        if {[llength $ports] != [llength $nets]} {
            fail "$name: $cell has [llength $ports] ports, the schematic gives [llength $nets] nets"
        }
        set net_of($name) [dict create]
        foreach port $ports net $nets {
            dict set net_of($name) $port $net
        }
    }

    # every layout is read before the top cell is opened, because loading a
    # cell makes it the edit cell
    foreach cell [lsort -unique [lmap name $expected {lindex [dict get $instances $name] 0}]] {
        cell_data $cell $dirs
    }
    start_cell integrator

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------
    # cap1 upside down at the bottom, its ports on top
    lassign [place_at xcap1 [lindex [dict get $instances xcap1] 0] v 0.0 0.0 $dirs] - - cap_x2 cap_top
    set bottom_y0 [expr {$cap_top + $route(channel_gap)}]
    set bottom_y1 [expr {$bottom_y0 + ([llength $bottom_tracks] - 1) * $route(track_pitch)}]
    set row_y [expr {$bottom_y1 + $route(channel_gap)}]

    # OTA on its side, its pins at the bottom
    lassign [place_at xota ota 270 0.0 $row_y $dirs] - - ota_x2 ota_top

    # resistor array right of the OTA, the virtual-ground ends at the bottom
    set right_x [expr {$ota_x2 + $gap(block)}]
    lassign [place_at xres res_dac 0 $right_x $row_y $dirs] - - res_x2 res_top
    set middle_y0 [expr {$res_top + $route(channel_gap)}]
    set middle_y1 [expr {$middle_y0 + ([llength $middle_tracks] - 1) * $route(track_pitch)}]

    # drivers: one column for each tap, the NMOS pair under the PMOS pair
    set driver_y [expr {$middle_y1 + $route(channel_gap)}]
    set x $right_x
    set driver_top 0.0
    for {set k 1} {$k <= 6} {incr k} {
        lassign [place_at xdrv_n$k dac_n 0 $x $driver_y $dirs] cx1 - cx2 ny2
        lassign [place_at xdrv_p$k dac_p 0 $x [expr {$ny2 + $gap(rows)}] $dirs] - - px2 py2
        set column($k) [list $x [expr {max($cx2, $px2)}]]
        set x [expr {max($cx2, $px2) + $gap(driver)}]
        set driver_top [expr {max($driver_top, $py2)}]
    }
    set right_x2 [expr {max($res_x2, $x - $gap(driver))}]
    set top_y0 [expr {$driver_top + $route(channel_gap)}]

    # track heights
    foreach {channel names y0} [list bottom $bottom_tracks $bottom_y0 middle $middle_tracks $middle_y0 \
                                    top $top_tracks $top_y0] {
        set index 0
        foreach net $names {
            set track_y($channel,$net) [expr {$y0 + $index * $route(track_pitch)}]
            incr index
        }
    }

    # ------------------------------------------------------------------
    # Bottom channel: cap1, OTA pins, the array's virtual-ground ends
    # ------------------------------------------------------------------
    dict for {port net} $net_of(xcap1) {
        drop bottom $net xcap1 $port $track_y(bottom,$net)
    }
    dict for {port net} $net_of(xota) {
        drop bottom $net xota $port $track_y(bottom,$net)
    }
    # the array's ends escape past its metal2 buses of R1
    foreach port [dict keys $net_of(xres)] {
        set net [dict get $net_of(xres) $port]
        if {[info exists track_y(bottom,$net)] && $port ne "sub"} {
            drop bottom $net xres $port $track_y(bottom,$net) $route(escape_down)
        }
    }
    drop bottom vss xres sub $track_y(bottom,vss)

    # ------------------------------------------------------------------
    # Middle channel: the array's driver ends and inputs
    # ------------------------------------------------------------------
    set res_stubs {}
    dict for {port net} $net_of(xres) {
        if {[info exists track_y(middle,$net)]} {
            drop middle $net xres $port $track_y(middle,$net) $route(escape_up)
            lassign [port_box xres $port] - x1 - x2
            lappend res_stubs [expr {($x1 + $x2) / 2.0}]
        }
    }

    # ------------------------------------------------------------------
    # Driver columns: lanes down to the middle channel or up to the top
    # ------------------------------------------------------------------
    for {set k 1} {$k <= 6} {incr k} {
        lassign $column($k) x1 x2
        set lanes [column_lanes $x1 $x2 [list tp$k tn$k vrefn vss vrefp dp$k dn$k] [list tp$k tn$k] $res_stubs]
        set joints [dict create]
        foreach name [list xdrv_n$k xdrv_p$k] {
            dict for {port net} $net_of($name) {
                set lx [dict get $lanes $net]
                dict lappend joints $net [to_lane $name $port $lx]
            }
        }
        dict for {net ys} $joints {
            set lx [dict get $lanes $net]
            if {[info exists track_y(middle,$net)]} {
                lane $lx [tcl::mathfunc::max {*}$ys] $track_y(middle,$net)
                reach middle $net $lx
            } else {
                lane $lx [tcl::mathfunc::min {*}$ys] $track_y(top,$net)
                reach top $net $lx
            }
        }
    }

    # vss of the drivers down to the bottom channel, right of the array
    set vss_x [expr {$right_x2 + $route(lane_edge)}]
    lane $vss_x $track_y(top,vss) $track_y(bottom,vss)
    via3 $vss_x $track_y(top,vss)
    reach top vss $vss_x
    reach bottom vss $vss_x

    # ------------------------------------------------------------------
    # Tracks and pins
    # ------------------------------------------------------------------
    set left_x [expr {-$route(pin_len)}]
    set right_edge [expr {$vss_x + $route(lane_edge) + $route(pin_len)}]
    set half [expr {$route(track_w) / 2.0}]
    foreach channel {bottom middle top} {
        foreach name [array names tracks $channel,*] {
            set net [lindex [split $name ,] 1]
            lassign $tracks($name) low high
            if {$channel eq "bottom" && $net in $left_ports} {
                set low $left_x
            } elseif {$net in $top_ports && $channel ne "bottom"} {
                set high $right_edge
            }
            set y $track_y($channel,$net)
            rect m4 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
            set end($channel,$net) [list $low $high]
        }
    }
    set index 1
    foreach net $top_ports {
        if {$net in $left_ports} {
            set y $track_y(bottom,$net)
            pin $net m4 [expr {$left_x - $half}] [expr {$y - $half}] [expr {$left_x + 1.0}] [expr {$y + $half}] $index
        } else {
            set channel [expr {[info exists track_y(middle,$net)] ? "middle" : "top"}]
            if {![info exists end($channel,$net)]} {
                fail "port $net reaches no track"
            }
            set y $track_y($channel,$net)
            pin $net m4 [expr {$right_edge - 1.0}] [expr {$y - $half}] [expr {$right_edge + $half}] \
                [expr {$y + $half}] $index
        }
        incr index
    }

    save_block integrator $out_dir blocks/integrator/integrator.tcl [llength $expected]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Magic keeps running after a script error, so the block is built under catch
# and the exit status carries the result to make.
if {[catch {
    foreach name {INTEGRATOR_SCHEMATIC BLOCK_DIR TILE_DIR LEAF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    build_integrator $env(INTEGRATOR_SCHEMATIC) $env(BLOCK_DIR) $env(TILE_DIR) $env(LEAF_DIR) $env(BLOCK_DIR)
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
