* res_sense_segment.spice : test case, a sense segment wider than the tap
.subckt res_sense_segment r0 r1 sub
xr1 r0 r1 sub sky130_fd_pr__res_xhigh_po_1p41 l=79.27
.ends res_sense_segment
