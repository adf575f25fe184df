magic
tech sky130A
magscale 1 2
timestamp 1797973197
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 421 4626
<< properties >>
string generator leaves/nfet_cross_dummy.tcl
<< end >>
