* self_instance.spice : test case, a half of the pair that instantiates itself
.subckt pair_half d g s b
xf_1 d g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xf_2 d g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xnext d g s b pair_half
.ends pair_half

.subckt pair_dnw_cc s da db ga gb b nw
xa da ga s b pair_half
xb db gb s b pair_half
.ends pair_dnw_cc
