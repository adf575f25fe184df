* netlist_no_width.spice : test case, a pair device without w=
.subckt pair_a s da db ga gb b
xa_1 da ga s b sky130_fd_pr__nfet_01v8 w=24.0 l=2.0
xb_1 db gb s b sky130_fd_pr__nfet_01v8 w=24.0 l=2.0
xdummy_1 da da da b sky130_fd_pr__nfet_01v8 w=24.0 l=2.0
.ends pair_a
.subckt pair_b s da db ga gb b
xa_1 da ga s b sky130_fd_pr__pfet_01v8 w=80.0 l=0.5
xb_1 db gb s b sky130_fd_pr__pfet_01v8 l=0.5
.ends pair_b
.subckt top a b
xp1 0 a b a b 0 pair_a
.ends top
