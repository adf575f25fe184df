# ------------------------------------------------------------------------------
# nfet_out_unit.tcl : nfet_01v8 output-stage tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_out_unit n $unit(out_n_w) $unit(out_n_l) 0 [leaf_dir $here]
