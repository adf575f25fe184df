# ------------------------------------------------------------------------------
# pfet_cross_unit.tcl : pfet_01v8 cross-coupled load tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_cross_unit p $unit(cross_p_w) $unit(cross_p_l) 0 [leaf_dir $here]
