magic
tech sky130A
magscale 1 2
timestamp 1797973196
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 421 4826
<< properties >>
string generator leaves/nfet_first_dummy.tcl
<< end >>
