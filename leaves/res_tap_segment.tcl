# ------------------------------------------------------------------------------
# res_tap_segment.tcl : DAC tap segment of 294.6 kOhm with substrate tap
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [file join $here lib res.tcl]

res_leaf tap segment res_tap_segment [leaf_dir $here]
