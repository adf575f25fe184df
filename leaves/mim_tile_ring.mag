magic
tech sky130A
magscale 1 2
timestamp 1797994684
<< checkpaint >>
rect -1260 -1260 1261 1261
<< metal3 >>
rect -28 -28 3189 3189
<< mimcap >>
rect 0 3061 3161 3161
rect 0 100 100 3061
rect 260 100 3161 3061
rect 0 0 3161 100
<< mimcapcontact >>
rect 100 100 260 3061
<< metal4 >>
rect 80 3061 280 3081
rect 80 1641 100 3061
rect -182 1521 100 1641
rect 80 100 100 1521
rect 260 100 280 3061
rect 80 80 280 100
<< via4 >>
rect -418 1463 -182 1699
<< metal5 >>
rect -460 1699 -140 1741
rect -460 1463 -418 1699
rect -182 1463 -140 1699
rect -460 1421 -140 1463
<< properties >>
string generator leaves/mim_tile_ring.tcl
<< end >>
