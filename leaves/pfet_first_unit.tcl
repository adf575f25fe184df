# ------------------------------------------------------------------------------
# pfet_first_unit.tcl : pfet_01v8 first-stage tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_first_unit p $unit(first_p_w) $unit(first_p_l) 0 [leaf_dir $here]
