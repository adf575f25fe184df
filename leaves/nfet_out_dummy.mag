magic
tech sky130A
magscale 1 2
timestamp 1797973198
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 51 -26 221 12026
<< properties >>
string generator leaves/nfet_out_dummy.tcl
<< end >>
