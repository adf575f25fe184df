# ------------------------------------------------------------------------------
# pfet_short_unit.tcl : pfet_01v8 DAC driver tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf pfet_short_unit p $unit(pshort_w) $unit(pshort_l) 0 [leaf_dir $here]
