* short_line.spice : test case, a resistor with one end
.subckt res_t a0 a1 sub
X0 a0 sky130_fd_pr__res_xhigh_po_0p69
.ends res_t
