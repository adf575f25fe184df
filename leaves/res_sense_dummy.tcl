# ------------------------------------------------------------------------------
# res_sense_dummy.tcl : dummy sense segment, heads tied on metal1
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [file join $here lib res.tcl]

res_leaf sense dummy res_sense_dummy [leaf_dir $here]
