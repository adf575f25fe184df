# ------------------------------------------------------------------------------
# pfet_out_unit.tcl : pfet_01v8 output-stage tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_out_unit p $unit(out_p_w) $unit(out_p_l) 0 [leaf_dir $here]
