# ------------------------------------------------------------------------------
# res.tcl : res_xhigh_po segment bodies, heads and leaf writer
# ------------------------------------------------------------------------------

# Segment sizes, um. The width follows from the kit's matching figure
# (doc/devices.md section 8). Magic extracts a body 0.16 um longer than drawn,
# so the lengths below are the kit lengths and the drawn body is shorter.
set res(width)    0.69
set res(head)     2.16
set res(model)    sky130_fd_pr__res_xhigh_po_0p69
set res(tap_l)    93.41
set res(sense_l)  79.27
set res(grow)     0.16

proc res_kind_length {kind} {
    global res
    if {![info exists res(${kind}_l)]} {
        error "unknown resistor kind '$kind' (tap or sense)"
    }
    return $res(${kind}_l)
}

# Body and heads with li, mcon and metal1; the origin is the lower end of the
# body. Returns the metal1 rectangles of the lower (r0) and upper (r1) head.
proc res_body {kind} {
    global res
    set width $res(width)
    set body [grid [expr {[res_kind_length $kind] - $res(grow)}]]
    set head $res(head)
    rect xpres 0 0 $width $body
    rect xpc 0 -$head $width 0
    rect xpc 0 $body $width [expr {$body + $head}]
    set metals {}
    foreach {y1 y2} [list -$head 0 $body [expr {$body + $head}]] {
        rect li 0 $y1 $width $y2
        rect mcon 0.26 [expr {$y1 + 0.12}] [expr {$width - 0.26}] [expr {$y2 - 0.12}]
        set metal [list 0 [expr {$y1 + 0.05}] $width [expr {$y2 - 0.05}]]
        rect m1 {*}$metal
        lappend metals $metal
    }
    return $metals
}

# Drawn body length of a kind, um
proc res_drawn {kind} {
    global res
    return [grid [expr {[res_kind_length $kind] - $res(grow)}]]
}

# Kit length of a segment, as Magic extracts it
proc res_length {kind} {
    return [grid [res_kind_length $kind]]
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

# One leaf of a kind: segment (signed-off alone, with a substrate tap and a
# subcircuit), unit (for the resistor-array tiler) or dummy (heads tied on a
# metal1 strap over the body)
proc res_leaf {kind variant name out} {
    global res
    set tap_gap 0.48
    set tap_w   0.41
    set strap   0.40

    start_cell $name
    lassign [res_body $kind] lower upper
    switch -- $variant {
        segment {
            set ports [dict create r0 $lower r1 $upper]
            set x1 [expr {$res(width) + $tap_gap}]
            set y2 [expr {[res_drawn $kind] + $res(head)}]
            dict set ports sub [tap_strip psd psc $x1 -$res(head) [expr {$x1 + $tap_w}] $y2]
            pins $ports {r0 r1 sub}
        }
        unit {}
        dummy {
            rect m1 0 [lindex $lower 1] $strap [lindex $upper 3]
        }
        default {
            error "unknown resistor leaf variant '$variant'"
        }
    }
    finish_cell $name $out
    if {$variant eq "segment"} {
        write_text [file join $out $name.spice] [join [list \
            "* $name.spice : written by leaves/$name.tcl, do not edit" \
            ".subckt $name r0 r1 sub" \
            "xr1 r0 r1 sub $res(model) l=[res_length $kind]" \
            ".ends $name" ""] "\n"]
    }
}
