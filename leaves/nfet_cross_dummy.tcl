# ------------------------------------------------------------------------------
# nfet_cross_dummy.tcl : nfet_01v8 cross-coupled load finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_cross_dummy n $unit(cross_n_w) $unit(cross_n_l) 1 [leaf_dir $here]
