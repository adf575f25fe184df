# ------------------------------------------------------------------------------
# mos.tcl : one MOS finger with a dummy finger on each side
# ------------------------------------------------------------------------------

# Rule values, um
set rule(licon)      0.17
set rule(gate_ct)    0.055
set rule(diff_ct)    0.06
set rule(poly_end)   0.13
set rule(pc_diff)    0.235
set rule(pc_encl)    0.08
set rule(li_encl)    0.08
set rule(m1_encl)    0.03
set rule(m1_end)     0.06
set rule(poly_diff)  0.075
set rule(poly_w)     0.15

# Finger geometry, um
set finger(sd)       0.36
set finger(outer)    0.30
set finger(tap_gap)  0.30
set finger(tap_h)    0.41
set finger(side_gap) 0.27
set finger(short_lift) 0.05

# Contact column: diffusion contact, li, mcon and metal1, centred on cx
proc contact_column {contact cx y1 y2} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    rect $contact [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    rect li   [expr {$cx - $half}] [expr {$y1 - $rule(li_encl)}] \
              [expr {$cx + $half}] [expr {$y2 + $rule(li_encl)}]
    rect mcon [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    rect m1   [expr {$cx - $half - $rule(m1_encl)}] [expr {$y1 - $rule(m1_end)}] \
              [expr {$cx + $half + $rule(m1_encl)}] [expr {$y2 + $rule(m1_end)}]
}

# Poly contact pad with li over it, centred on cx, bottom at y
proc poly_contact {cx y} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    rect pc [expr {$cx - $half}] $y [expr {$cx + $half}] [expr {$y + $rule(licon)}]
    rect li [expr {$cx - $half}] [expr {$y - $rule(li_encl)}] \
            [expr {$cx + $half}] [expr {$y + $rule(licon) + $rule(li_encl)}]
}

# Tap strip with contacts, li, mcon and metal1 along its longer side. The
# contacts stop short of the ends by the diffusion enclosure, li reaches past
# them across the strip and metal1 along it. Returns the metal1 rectangle.
proc tap_strip {tap contact x1 y1 x2 y2} {
    global rule
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set cy1 [expr {$y1 + ($y2 - $y1 - $rule(licon)) / 2.0}]
        set cy2 [expr {$cy1 + $rule(licon)}]
        set cx1 [expr {$x1 + $rule(diff_ct)}]
        set cx2 [expr {$x2 - $rule(diff_ct)}]
        set li [list $cx1 [expr {$cy1 - $rule(li_encl)}] $cx2 [expr {$cy2 + $rule(li_encl)}]]
        set metal [list [expr {$cx1 - $rule(m1_end)}] [expr {$cy1 - $rule(m1_encl)}] \
                        [expr {$cx2 + $rule(m1_end)}] [expr {$cy2 + $rule(m1_encl)}]]
    } else {
        set cx1 [expr {$x1 + ($x2 - $x1 - $rule(licon)) / 2.0}]
        set cx2 [expr {$cx1 + $rule(licon)}]
        set cy1 [expr {$y1 + $rule(diff_ct)}]
        set cy2 [expr {$y2 - $rule(diff_ct)}]
        set li [list [expr {$cx1 - $rule(li_encl)}] $cy1 [expr {$cx2 + $rule(li_encl)}] $cy2]
        set metal [list [expr {$cx1 - $rule(m1_encl)}] [expr {$cy1 - $rule(m1_end)}] \
                        [expr {$cx2 + $rule(m1_encl)}] [expr {$cy2 + $rule(m1_end)}]]
    }
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect li {*}$li
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect m1 {*}$metal
    return $metal
}

# Bulk tap on three sides of a finger of the given width and diffusion
# height, with its bottom strip ending at y top, so that no diffusion lies
# far from a tap (LU.2, LU.3). Returns the metal1 of the bottom strip and the
# extent of the tap.
proc bulk_tap {tap contact width height top} {
    global finger
    set ty1 [expr {$top - $finger(tap_h)}]
    set left  [expr {-$finger(side_gap) - $finger(tap_h)}]
    set right [expr {$width + $finger(side_gap) + $finger(tap_h)}]
    set metal [tap_strip $tap $contact $left $ty1 $right $top]
    tap_strip $tap $contact $left $ty1 [expr {$left + $finger(tap_h)}] $height
    tap_strip $tap $contact [expr {$right - $finger(tap_h)}] $ty1 $right $height
    return [dict create metal $metal left $left right $right bottom $ty1]
}

# Unit sizes must be numbers on the 5 nm grid, within the model's range
proc check_size {name value least} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    if {$value < $least} {
        error "$name = $value um is below $least um"
    }
    if {abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
        error "$name = $value um is off the 5 nm grid"
    }
}

# Gate, diffusion, contact, tap and tap contact layers of a finger kind
proc mos_layers {kind} {
    switch -- $kind {
        n       { return {nfet ndiff ndiffc psd psc} }
        p       { return {pfet pdiff pdiffc nsd nsc} }
        default { error "unknown finger kind '$kind'" }
    }
}

# Draw a finger. kind is n or p. Returns a dict of the port rectangles.
#
# Along x: outer diffusion, dummy, source, gate, drain, dummy, outer diffusion.
# Each dummy has its gate and both diffusions on one net (source on the left,
# drain on the right), so it carries no current and LVS drops it as shorted.
proc mos_finger {kind w l} {
    global rule finger
    check_size w $w 0.42
    check_size l $l 0.15
    lassign [mos_layers $kind] gate diff dc tap tc
    set sd $finger(sd)
    set outer $finger(outer)

    # x positions
    set x(dl)  $outer
    set x(s)   [expr {$x(dl) + $l}]
    set x(g)   [expr {$x(s) + $sd}]
    set x(d)   [expr {$x(g) + $l}]
    set x(dr)  [expr {$x(d) + $sd}]
    set x(or)  [expr {$x(dr) + $l}]
    set x(end) [expr {$x(or) + $outer}]

    # diffusion and gates
    rect $diff 0 0 $x(end) $w
    set pbot [expr {-$rule(pc_diff) - $rule(licon) - $rule(pc_encl)}]
    set ptop [expr {$w + $rule(pc_diff) + $rule(licon) + $rule(pc_encl)}]
    foreach {name} {dl g dr} {
        set x1 $x($name)
        set x2 [expr {$x1 + $l}]
        rect $gate $x1 0 $x2 $w
        if {$name eq "g"} {
            rect poly $x1 [expr {-$rule(poly_end)}] $x2 0
            rect poly $x1 $w $x2 $ptop
        } else {
            rect poly $x1 $pbot $x2 0
            rect poly $x1 $w $x2 [expr {$w + $rule(poly_end)}]
        }
    }

    # contact columns
    set cy1 $rule(diff_ct)
    set cy2 [expr {$w - $rule(diff_ct)}]
    set cx(ol) [expr {$outer - $rule(gate_ct) - $rule(licon) / 2.0}]
    set cx(s)  [expr {$x(s) + $sd / 2.0}]
    set cx(d)  [expr {$x(d) + $sd / 2.0}]
    set cx(or) [expr {$x(or) + $rule(gate_ct) + $rule(licon) / 2.0}]
    foreach name {ol s d or} {
        contact_column $dc $cx($name) $cy1 $cy2
    }

    # dummy ties below the diffusion, source side and drain side
    set pcy [expr {-$rule(pc_diff) - $rule(licon)}]
    set ly1 [expr {$pcy - $rule(li_encl)}]
    poly_contact [expr {$x(dl) + $l / 2.0}] $pcy
    poly_contact [expr {$x(dr) + $l / 2.0}] $pcy
    set half [expr {$rule(licon) / 2.0}]
    rect li [expr {$cx(ol) - $half}] $ly1 [expr {$cx(s) + $half}] 0
    rect li [expr {$cx(d) - $half}] $ly1 [expr {$cx(or) + $half}] 0

    # gate contact above the diffusion
    set gx [expr {$x(g) + $l / 2.0}]
    set gy [expr {$w + $rule(pc_diff)}]
    poly_contact $gx $gy
    rect mcon [expr {$gx - $half}] $gy [expr {$gx + $half}] [expr {$gy + $rule(licon)}]
    set gm [list [expr {$gx - $half - $rule(m1_end)}] [expr {$gy - $rule(m1_encl)}] \
                 [expr {$gx + $half + $rule(m1_end)}] [expr {$gy + $rule(licon) + 0.13}]]
    rect m1 {*}$gm

    # bulk tap around three sides
    set bulk [bulk_tap $tap $tc $x(end) $w [expr {$pbot - $finger(tap_gap)}]]
    set top [expr {$gy + $rule(licon) + 0.13}]

    # port rectangles on metal1
    set sm [list [expr {$cx(s) - $half - $rule(m1_encl)}] [expr {$cy1 - $rule(m1_end)}] \
                 [expr {$cx(s) + $half + $rule(m1_encl)}] [expr {$cy2 + $rule(m1_end)}]]
    set dm [list [expr {$cx(d) - $half - $rule(m1_encl)}] [expr {$cy1 - $rule(m1_end)}] \
                 [expr {$cx(d) + $half + $rule(m1_encl)}] [expr {$cy2 + $rule(m1_end)}]]
    return [dict create d $dm g $gm s $sm b [dict get $bulk metal] width $x(end) \
                left [dict get $bulk left] right [dict get $bulk right] top $top \
                bottom [dict get $bulk bottom]]
}

# Subcircuit of a finger: the device and its two shorted dummies
proc mos_subckt {dir cell model w l ports} {
    set bulk [lindex $ports 3]
    set size "w=[grid $w] l=[grid $l]"
    set text "* $cell.spice : written by leaves/$cell.tcl, do not edit\n"
    append text ".subckt $cell [join $ports]\n"
    append text "xm1 d g s $bulk $model $size\n"
    append text "xdl s s s $bulk $model $size\n"
    append text "xdr d d d $bulk $model $size\n"
    append text ".ends $cell\n"
    write_text [file join $dir $cell.spice] $text
}

# Closed tap ring: four tap strips whose outer edge is the given box. Returns
# the metal1 rectangle of the bottom side.
proc tap_ring {tap contact x1 y1 x2 y2 width} {
    set xi1 [expr {$x1 + $width}]
    set xi2 [expr {$x2 - $width}]
    set yi1 [expr {$y1 + $width}]
    set yi2 [expr {$y2 - $width}]
    set bottom [tap_strip $tap $contact $x1 $y1 $x2 $yi1]
    tap_strip $tap $contact $x1 $yi2 $x2 $y2
    tap_strip $tap $contact $x1 $y1 $xi1 $y2
    tap_strip $tap $contact $xi2 $y1 $x2 $y2
    return $bottom
}


# Single finger without dummies, for switches such as the DAC drivers. Along
# x: source, gate, drain. The gate contact sits a little higher than on the
# wide fingers, so that its li clears the corners of the source and drain li
# when the gate is short.
proc mos_short {kind w l} {
    global rule finger
    check_size w $w 0.42
    check_size l $l 0.15
    lassign [mos_layers $kind] gate diff dc tap tc
    set outer $finger(outer)
    set half [expr {$rule(licon) / 2.0}]

    # diffusion, gate and its contact pad
    set x(g)   $outer
    set x(d)   [expr {$outer + $l}]
    set x(end) [expr {$x(d) + $outer}]
    rect $diff 0 0 $x(end) $w
    rect $gate $x(g) 0 $x(d) $w
    rect poly $x(g) [expr {-$rule(poly_end)}] $x(d) 0
    set gx [expr {$x(g) + $l / 2.0}]
    set gy [expr {$w + $rule(pc_diff) + $finger(short_lift)}]
    set pad [expr {max($l / 2.0, $half + 0.05)}]
    rect poly $x(g) $w $x(d) $gy
    rect poly [expr {$gx - $pad}] [expr {$gy - $rule(pc_encl)}] \
              [expr {$gx + $pad}] [expr {$gy + $rule(licon) + $rule(pc_encl)}]
    poly_contact $gx $gy
    rect mcon [expr {$gx - $half}] $gy [expr {$gx + $half}] [expr {$gy + $rule(licon)}]
    set gm [list [expr {$gx - $half - $rule(m1_end)}] [expr {$gy - $rule(m1_encl)}] \
                 [expr {$gx + $half + $rule(m1_end)}] [expr {$gy + $rule(licon) + 0.13}]]
    rect m1 {*}$gm

    # source and drain contacts
    set cy1 $rule(diff_ct)
    set cy2 [expr {$w - $rule(diff_ct)}]
    set cx(s) [expr {$outer - $rule(gate_ct) - $half}]
    set cx(d) [expr {$x(d) + $rule(gate_ct) + $half}]
    foreach name {s d} {
        contact_column $dc $cx($name) $cy1 $cy2
        set metal($name) [list [expr {$cx($name) - $half - $rule(m1_encl)}] [expr {$cy1 - $rule(m1_end)}] \
                               [expr {$cx($name) + $half + $rule(m1_encl)}] [expr {$cy2 + $rule(m1_end)}]]
    }

    # bulk tap around three sides
    set bulk [bulk_tap $tap $tc $x(end) $w [expr {-$rule(poly_end) - $finger(tap_gap)}]]

    return [dict create d $metal(d) g $gm s $metal(s) b [dict get $bulk metal] width $x(end) \
                left [dict get $bulk left] right [dict get $bulk right] top [lindex $gm 3] \
                bottom [dict get $bulk bottom]]
}

# Subcircuit of a single finger
proc mos_short_subckt {dir cell model w l} {
    set text "* $cell.spice : written by leaves/$cell.tcl, do not edit\n"
    append text ".subckt $cell d g s b\n"
    append text "xm1 d g s b $model w=[grid $w] l=[grid $l]\n"
    append text ".ends $cell\n"
    write_text [file join $dir $cell.spice] $text
}

# Finger for the tilers: one gate between two contact columns, with no tap.
# The origin is the centre of the left column and the right column sits one
# pitch (sd + l) further, where the next finger's left column lands, so that
# abutted fingers share their diffusion and contacts. A dummy is a poly stripe
# on field in the same pitch, kept the poly-to-diffusion spacing from the
# diffusion of the finger on either side, so that it forms no transistor.
proc unit_pitch {l} {
    global finger
    return [expr {$finger(sd) + $l}]
}

proc mos_unit {kind w l dummy} {
    global rule finger
    check_size w $w 0.42
    check_size l $l 0.15
    lassign [mos_layers $kind] gate diff dc
    set sd $finger(sd)
    set pitch [unit_pitch $l]
    set half [expr {$rule(licon) / 2.0}]
    set x1 [expr {$sd / 2.0}]
    set x2 [expr {$x1 + $l}]
    set gx [expr {($x1 + $x2) / 2.0}]
    set short [expr {$l < $rule(poly_w) + 2 * $rule(poly_diff)}]

    if {$dummy} {
        # A short dummy has no room for the spacing on both sides, so its
        # stripe leans outward, away from the finger on its right. The tiler
        # places the dummy at the right-hand end mirrored.
        if {$short} {
            set px1 [expr {$x1 - $rule(poly_diff)}]
            set px2 [expr {$px1 + $l}]
        } else {
            set px1 [expr {$x1 + $rule(poly_diff)}]
            set px2 [expr {$x2 - $rule(poly_diff)}]
        }
        rect poly $px1 [expr {-$rule(poly_end)}] $px2 [expr {$w + $rule(poly_end)}]
        return [dict create pitch $pitch bottom [expr {-$rule(poly_end)}] top [expr {$w + $rule(poly_end)}]]
    }

    # diffusion, gate and the two columns
    rect $diff [expr {-$sd / 2.0}] 0 [expr {$pitch + $sd / 2.0}] $w
    rect $gate $x1 0 $x2 $w
    foreach cx [list 0 $pitch] {
        contact_column $dc $cx $rule(diff_ct) [expr {$w - $rule(diff_ct)}]
    }

    # gate contact pad above the diffusion; a short gate is widened at the
    # pad and lifted, as on the single short finger
    set gy [expr {$w + $rule(pc_diff) + ($short ? $finger(short_lift) : 0.0)}]
    rect poly $x1 [expr {-$rule(poly_end)}] $x2 0
    rect poly $x1 $w $x2 [expr {$gy + $rule(licon) + $rule(pc_encl)}]
    if {$short} {
        set pad [expr {$half + 0.05}]
        rect poly [expr {$gx - $pad}] [expr {$gy - $rule(pc_encl)}] \
                  [expr {$gx + $pad}] [expr {$gy + $rule(licon) + $rule(pc_encl)}]
    }
    poly_contact $gx $gy
    rect mcon [expr {$gx - $half}] $gy [expr {$gx + $half}] [expr {$gy + $rule(licon)}]
    set gm [list [expr {$gx - $half - $rule(m1_end)}] [expr {$gy - $rule(m1_encl)}] \
                 [expr {$gx + $half + $rule(m1_end)}] [expr {$gy + $rule(licon) + 0.13}]]
    rect m1 {*}$gm
    return [dict create pitch $pitch bottom [expr {-$rule(poly_end)}] top [lindex $gm 3] gate $gm]
}

# Leaf script body of a tiler finger
proc unit_leaf {name kind w l dummy dir} {
    start_cell $name
    mos_unit $kind $w $l $dummy
    finish_cell $name $dir
}
