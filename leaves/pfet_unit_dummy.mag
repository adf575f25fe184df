magic
tech sky130A
magscale 1 2
timestamp 1797973201
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 121 8026
<< properties >>
string generator leaves/pfet_unit_dummy.tcl
<< end >>
