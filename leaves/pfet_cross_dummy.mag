magic
tech sky130A
magscale 1 2
timestamp 1797973199
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 121 15359
<< properties >>
string generator leaves/pfet_cross_dummy.tcl
<< end >>
