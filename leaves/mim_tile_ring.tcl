# ------------------------------------------------------------------------------
# mim_tile_ring.tcl : MiM ring tile with its top plate brought out on metal5
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mim.tcl]

# The top plate runs out to the left on metal4, past the bottom plate's rim,
# to a via4 and a metal5 pad that the tiler joins around the ring. The tiler
# turns the pad away from the array.
start_cell mim_tile_ring
set top [mim_body]
set centre [expr {$mim(side) / 2.0}]
set half [expr {$mim(via4) / 2.0}]
set pad_x [expr {-$mim(ring_pad)}]
rect m4 [expr {$pad_x - $half}] [expr {$centre - $mim(ring_link) / 2.0}] \
        [lindex $top 2] [expr {$centre + $mim(ring_link) / 2.0}]
rect via4 [expr {$pad_x - $half}] [expr {$centre - $half}] [expr {$pad_x + $half}] [expr {$centre + $half}]
set m5 [expr {$mim(m5_w) / 2.0}]
rect m5 [expr {$pad_x - $m5}] [expr {$centre - $m5}] [expr {$pad_x + $m5}] [expr {$centre + $m5}]
finish_cell mim_tile_ring [leaf_dir $here]
