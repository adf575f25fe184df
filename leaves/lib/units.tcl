# ------------------------------------------------------------------------------
# units.tcl : unit finger sizes chosen by the device study
# ------------------------------------------------------------------------------

set unit(nfet_w)     10.0
set unit(nfet_l)     1.0
set unit(pfet_w)     40.0
set unit(pfet_l)     0.5
set unit(finger_ua)  0.5
set unit(nshort_w)   2.0
set unit(pshort_w)   20.0
set unit(short_l)    0.15
set unit(nshort_l)   $unit(short_l)
set unit(pshort_l)   $unit(short_l)

# OTA fingers: first stage, cross-coupled load and output stage
set unit(first_n_w)  24.0
set unit(first_n_l)  2.0
set unit(cross_n_w)  23.0
set unit(cross_n_l)  2.0
set unit(out_n_w)    60.0
set unit(out_n_l)    1.0
set unit(first_p_w)  80.0
set unit(first_p_l)  0.5
set unit(cross_p_w)  76.665
set unit(cross_p_l)  0.5
set unit(out_p_w)    240.0
set unit(out_p_l)    0.5
