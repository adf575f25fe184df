magic
tech sky130A
magscale 1 2
timestamp 1797978152
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 21 -26 51 426
<< properties >>
string generator leaves/nfet_short_dummy.tcl
<< end >>
