* ota_ref_vss.spice : test case, the reference mirror with its bulk on vss
.subckt ota_ref_tile s d0 d1 d2 g b nw
xd0_1 d0 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd1_1 d1 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd1_2 d1 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd1_3 d1 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd1_4 d1 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd2_1 d2 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd2_2 d2 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
xd1_5 d1 g s b sky130_fd_pr__nfet_01v8 w=10.0 l=1.0
.ends ota_ref_tile

.subckt ota_ref s d0 d1 d2 g vss vdd
xtile s d0 d1 d2 g vss vdd ota_ref_tile
.ends ota_ref
