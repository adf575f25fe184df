# ------------------------------------------------------------------------------
# res_tap_unit.tcl : res_xhigh_po tap segment for the resistor-array tiler
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [file join $here lib res.tcl]

res_leaf tap unit res_tap_unit [leaf_dir $here]
