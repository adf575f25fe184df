* hier_continued.spice : test case, hier_good with instance lines continued by +
.subckt inner a b s
xa_1 a b s s
+ sky130_fd_pr__nfet_01v8 w=10 l=1
xa_2 a b s s sky130_fd_pr__nfet_01v8
+ w=10 l=1
xr1 a b s sky130_fd_pr__res_xhigh_po_0p69 l=79.27
.ends inner
.subckt middle a b s
x1 a b
+ s inner
x2 a b s inner
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=15.805 l=15.805
.ends middle
.subckt top a b s
xm a b s
+  middle
xp a b s s sky130_fd_pr__pfet_01v8 w=40 l=0.5
.ends top
