* pair_dnw_cc_mixed.spice : test case, five nfets off ground and four on it
.subckt pair_dnw_cc s da db ga gb b nw
xa_1 da ga s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_1 db gb s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_2 db gb s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_2 da ga s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_3 da ga s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_3 db gb s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xb_4 db gb s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_4 da ga s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xa_5 da ga s vss sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
.ends pair_dnw_cc
