# ------------------------------------------------------------------------------
# draw.tcl : shared drawing procedures for the leaf cells
# ------------------------------------------------------------------------------

# Coordinates are in microns. Every value is snapped to the 5 nm grid before it
# reaches Magic, so a sum of decimals never leaves the manufacturing grid.

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[grid $value]um"
}

# box and paint
proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty rectangle on $layer: $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# port label on a metal rectangle
proc pin {name layer x1 y1 x2 y2 index {class inout} {use signal}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# new cell. A cell already on the search path is loaded with its subcells,
# which erase leaves in place, so they are deleted first.
proc start_cell {name} {
    drc off
    load $name -silent
    select top cell
    select area
    delete
    erase *
}

# stamp and save
proc finish_cell {name dir} {
    property generator "leaves/$name.tcl"
    select top cell
    box values 0 0 0 0
    save [file join $dir $name]
}

# write a text file whole
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# unit sizes: LEAF_UNITS, or leaves/lib/units.tcl
proc units_file {here} {
    global env
    if {[info exists env(LEAF_UNITS)] && $env(LEAF_UNITS) ne ""} {
        return $env(LEAF_UNITS)
    }
    return [file join $here lib units.tcl]
}

# output folder: LEAF_DIR, or the folder of the script
proc leaf_dir {here} {
    global env
    if {[info exists env(LEAF_DIR)] && $env(LEAF_DIR) ne ""} {
        file mkdir $env(LEAF_DIR)
        return $env(LEAF_DIR)
    }
    return $here
}

# metal1 port labels from a dict of rectangles, numbered in the given order
proc pins {rects names} {
    set index 1
    foreach name $names {
        pin $name m1 {*}[dict get $rects $name] $index
        incr index
    }
}
