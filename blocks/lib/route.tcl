# ------------------------------------------------------------------------------
# route.tcl : netlist readers and vias shared by the block generators
# ------------------------------------------------------------------------------

# Via and metal2 sizes shared by the generators, um. A script adds its own
# lane, bus and track sizes to the same array.
set route(lane_w)     0.40
set route(lane_pitch) 0.80
set route(lane_edge)  0.80
set route(via1)       0.26
set route(via1_pad)   0.32
set route(via2)       0.28
set route(via3)       0.32
set route(m2_h)       0.32
set route(m2_over)    0.30

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc fail {message} {
    global script_name
    error "$script_name: $message"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Instances of the top subcircuit: name -> {cell nets}
proc read_schematic {path top} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set inside 0
    set instances [dict create]
    set ports {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $top}]
            if {$inside} {
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[string match .ends* $first]} {
            set inside 0
            continue
        }
        if {$inside} {
            if {[string index $first 0] ne "x"} {
                fail "$top holds '$line', which is no subcircuit instance"
            }
            dict set instances [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    if {[llength $ports] == 0} {
        fail "no subcircuit $top in $path"
    }
    return [list $ports $instances]
}

# Port order of a tiler subcircuit
proc read_ports {path cell} {
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail "no subcircuit $cell in $path"
}

# Labels and metal2 rectangles of a layout, um
proc read_layout {path} {
    set labels [dict create]
    set metal2 {}
    set section ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$section eq "metal2" && [lindex $words 0] eq "rect"} {
            lappend metal2 [lmap v [lrange $words 1 4] {expr {$v / 200.0}}]
        }
        if {[lindex $words 0] eq "rlabel"} {
            lassign $words - layer x1 y1 x2 y2 - name
            dict set labels $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v / 200.0}}]]
        }
    }
    return [list $labels $metal2]
}

# Right end of the metal2 track that starts under a label
proc track_end {metal2 box} {
    lassign $box x1 y1 x2 y2
    set end $x2
    foreach rect $metal2 {
        lassign $rect rx1 ry1 rx2 ry2
        if {abs($rx1 - $x1) < 1e-6 && $ry1 >= $y1 - 1e-6 && $ry2 <= $y2 + 1e-6 && $rx2 > $end} {
            set end $rx2
        }
    }
    return $end
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    global route
    square via1 $x $y $route(via1)
    square m1 $x $y $route(via1_pad)
    square m2 $x $y $route(via1_pad)
}

proc via2 {x y} {
    global route
    square via2 $x $y $route(via2)
}

proc via3 {x y} {
    global route
    square via3 $x $y $route(via3)
}

# metal2 from x1 to x2 centred on y; the ends reach past a via far enough
# for the enclosure of via2 on two adjacent sides
proc m2_run {x1 x2 y} {
    global route
    set half [expr {$route(m2_h) / 2.0}]
    if {$x2 < $x1} {
        lassign [list $x2 $x1] x1 x2
    }
    rect m2 [expr {$x1 - $route(m2_over)}] [expr {$y - $half}] [expr {$x2 + $route(m2_over)}] [expr {$y + $half}]
}


# ------------------------------------------------------------------------------
# Saving
# ------------------------------------------------------------------------------

# Saves the edit cell as NAME.mag in out_dir, stamped with its generator,
# and prints its size with the count of instances
proc save_block {name out_dir generator instances} {
    file mkdir $out_dir
    property generator $generator
    select top cell
    box values 0 0 0 0
    set mag [file join $out_dir $name.mag]
    save $mag
    drop_use_paths $mag
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um, %.0f um2, %d instances" $name [expr {$x2 - $x1}] \
        [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] $instances]
}
