# ------------------------------------------------------------------------------
# pfet_out_dummy.tcl : pfet_01v8 output-stage finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_out_dummy p $unit(out_p_w) $unit(out_p_l) 1 [leaf_dir $here]
