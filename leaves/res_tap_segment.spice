* res_tap_segment.spice : written by leaves/res_tap_segment.tcl, do not edit
.subckt res_tap_segment r0 r1 sub
xr1 r0 r1 sub sky130_fd_pr__res_xhigh_po_0p69 l=93.41
.ends res_tap_segment
