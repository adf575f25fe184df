# ------------------------------------------------------------------------------
# pfet_unit_dummy.tcl : pfet_01v8 tiler finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_unit_dummy p $unit(pfet_w) $unit(pfet_l) 1 [leaf_dir $here]
