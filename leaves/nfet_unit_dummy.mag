magic
tech sky130A
magscale 1 2
timestamp 1797973200
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 221 2026
<< properties >>
string generator leaves/nfet_unit_dummy.tcl
<< end >>
