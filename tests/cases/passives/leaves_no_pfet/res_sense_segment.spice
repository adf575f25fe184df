* res_sense_segment.spice : test case, copy of the sense segment schematic
.subckt res_sense_segment r0 r1 sub
xr1 r0 r1 sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27
.ends res_sense_segment
