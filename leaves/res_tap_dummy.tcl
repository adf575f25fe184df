# ------------------------------------------------------------------------------
# res_tap_dummy.tcl : dummy tap segment, heads tied on metal1
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [file join $here lib res.tcl]

res_leaf tap dummy res_tap_dummy [leaf_dir $here]
