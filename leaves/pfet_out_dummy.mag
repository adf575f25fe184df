magic
tech sky130A
magscale 1 2
timestamp 1797973200
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 121 48026
<< properties >>
string generator leaves/pfet_out_dummy.tcl
<< end >>
