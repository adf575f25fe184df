# ------------------------------------------------------------------------------
# nfet_short_unit.tcl : nfet_01v8 DAC driver tiler finger
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_short_unit n $unit(nshort_w) $unit(nshort_l) 0 [leaf_dir $here]
