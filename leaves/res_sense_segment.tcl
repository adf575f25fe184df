# ------------------------------------------------------------------------------
# res_sense_segment.tcl : sense segment of 250 kOhm with substrate tap
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [file join $here lib res.tcl]

res_leaf sense segment res_sense_segment [leaf_dir $here]
