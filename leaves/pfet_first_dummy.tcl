# ------------------------------------------------------------------------------
# pfet_first_dummy.tcl : pfet_01v8 first-stage finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_first_dummy p $unit(first_p_w) $unit(first_p_l) 1 [leaf_dir $here]
