* other_resistor.spice : test case, a kit resistor of another kind
.subckt integrator inp inn dp1 dn1 outp outn vcm vdd vss
X1 inp vgp vss sky130_fd_pr__res_xhigh_po_0p69 l=93.41
X2 inn vgn vss sky130_fd_pr__res_xhigh_po_0p69 l=93.41
X3 tp1 vgp vss sky130_fd_pr__res_xhigh_po_0p69 l=93.41
X4 tn1 vgn vss sky130_fd_pr__res_xhigh_po_0p69 l=93.41
X5 outp sense vss sky130_fd_pr__res_high_po_0p69
+ l=79.27
X6 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=93.41
X7 tp1 dp1 vss vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.72 as=0.36 ps=2.36 w=2 l=0.15
X8 tn1 dn1 vss vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.72 as=0.36 ps=2.36 w=2 l=0.15
X9 outp vgp vss vss sky130_fd_pr__nfet_01v8 ad=10.8 pd=60.36 as=21.6 ps=120.72 w=60 l=1
X10 vgp outp sky130_fd_pr__cap_mim_m3_1 l=15.805 w=15.805
Cw0 vgp outp 1e-15
Rfloat0 net_1 0 1e15
.ends integrator
