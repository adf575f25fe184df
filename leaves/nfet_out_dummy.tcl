# ------------------------------------------------------------------------------
# nfet_out_dummy.tcl : nfet_01v8 output-stage finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_out_dummy n $unit(out_n_w) $unit(out_n_l) 1 [leaf_dir $here]
