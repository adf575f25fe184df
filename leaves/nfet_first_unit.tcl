# ------------------------------------------------------------------------------
# nfet_first_unit.tcl : nfet_01v8 first-stage tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_first_unit n $unit(first_n_w) $unit(first_n_l) 0 [leaf_dir $here]
