# ------------------------------------------------------------------------------
# nfet_short_dummy.tcl : nfet_01v8 DAC driver finger, dummy poly stripe
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here lib draw.tcl]
source [file join $here lib mos.tcl]
source [units_file $here]

unit_leaf nfet_short_dummy n $unit(nshort_w) $unit(nshort_l) 1 [leaf_dir $here]
