* pair_n_id_wrapped.spice : test case, the pair two levels down with its bulk on a p-well net
.subckt n_half d g s vss
xf_1 d g s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xf_2 d g s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xf_3 d g s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
.ends n_half

.subckt n_pair s da db ga gb b
xa da ga s b n_half
xb db gb s b n_half
.ends n_pair

.subckt pair_n_id s da db ga gb pw
xpair s da db ga gb pw n_pair
.ends pair_n_id
