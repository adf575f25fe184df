# ------------------------------------------------------------------------------
# mim.tcl : cap_mim_m3_1 tile body
# ------------------------------------------------------------------------------

# Tile sizes, um. 2 fF/um2 x (15.805 + 0.15)^2 = 0.5091 pF at tt
set mim(side)      15.805
set mim(m3_encl)   0.14
set mim(via_inset) 0.50
set mim(m4_encl)   0.10
set mim(strip)     0.80

# Ring tiles: via4 (with its metal4 and metal5), the metal5 width and the
# offset of the pad centre from the tile's edge, um
set mim(via4)      1.18
set mim(m5_w)      1.60
set mim(ring_pad)  1.50
set mim(ring_link) 0.60

# Bottom plate, capacitor and a strip of top-plate contacts along the left
# side; the origin is the lower left corner of the capacitor. Magic does not
# shield metal4 from metal3 by the capacitor plate, so metal4 is kept to the
# strip, or the extracted capacitance rises by about 4 %. Returns the metal4
# rectangle of the strip.
proc mim_body {} {
    global mim
    set side $mim(side)
    set encl $mim(m3_encl)
    rect m3 -$encl -$encl [expr {$side + $encl}] [expr {$side + $encl}]
    rect mimcap 0 0 $side $side
    set x1 $mim(via_inset)
    set x2 [expr {$mim(via_inset) + $mim(strip)}]
    set y1 $mim(via_inset)
    set y2 [expr {$side - $mim(via_inset)}]
    rect mimcc $x1 $y1 $x2 $y2
    set top [list [expr {$x1 - $mim(m4_encl)}] [expr {$y1 - $mim(m4_encl)}] \
                  [expr {$x2 + $mim(m4_encl)}] [expr {$y2 + $mim(m4_encl)}]]
    rect m4 {*}$top
    return $top
}
