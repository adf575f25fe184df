* mim_tile.spice : test case, copy of the tile schematic
.subckt mim_tile top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=15.805 l=15.805
.ends mim_tile
