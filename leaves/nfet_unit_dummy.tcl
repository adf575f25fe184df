# ------------------------------------------------------------------------------
# nfet_unit_dummy.tcl : nfet_01v8 tiler finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_unit_dummy n $unit(nfet_w) $unit(nfet_l) 1 [leaf_dir $here]
