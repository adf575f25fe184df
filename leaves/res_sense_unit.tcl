# ------------------------------------------------------------------------------
# res_sense_unit.tcl : res_xhigh_po sense segment for the resistor-array tiler
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [file join $here lib res.tcl]

res_leaf sense unit res_sense_unit [leaf_dir $here]
