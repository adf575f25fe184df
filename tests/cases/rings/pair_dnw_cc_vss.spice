* pair_dnw_cc_vss.spice : test case, the pair netlist with its bulk on vss
.subckt pair_dnw_cc s da db ga gb b nw
xa_1 da ga s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_1 db gb s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_2 db gb s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_2 da ga s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_3 da ga s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_3 db gb s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_4 db gb s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_4 da ga s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
.ends pair_dnw_cc
