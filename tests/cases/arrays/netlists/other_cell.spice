* other_cell.spice : test case, the subcircuit has another name
.subckt res_other a0 a1 b0 b1 sub
X0 a0 a_n1 sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27
X1 a1 a_n1 sub sky130_fd_pr__res_xhigh_po_0p69
+ l=79.27
X2 sub sub sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27
X3 b0 b_n1 sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27
X4 b1 b_n1 sub sky130_fd_pr__res_xhigh_po_0p69 l=79.27
X5 tb bb sky130_fd_pr__cap_mim_m3_1 l=15.805 w=15.805
Cw0 a0 sub 1.2e-15
Rfloat0 untied_substrate 0 1e15
.ends res_other
