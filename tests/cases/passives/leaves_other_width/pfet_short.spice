* pfet_short.spice : test case, copy of the driver PMOS schematic
.subckt pfet_short d g s b
xm1 d g s b sky130_fd_pr__pfet_01v8 w=20.0 l=0.15
.ends pfet_short
