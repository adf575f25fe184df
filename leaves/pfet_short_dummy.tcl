# ------------------------------------------------------------------------------
# pfet_short_dummy.tcl : pfet_01v8 DAC driver finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_short_dummy p $unit(pshort_w) $unit(pshort_l) 1 [leaf_dir $here]
