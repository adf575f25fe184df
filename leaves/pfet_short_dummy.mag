magic
tech sky130A
magscale 1 2
timestamp 1797978153
<< checkpaint >>
rect -1260 -1260 1261 1261
<< poly >>
rect 21 -26 51 4026
<< properties >>
string generator leaves/pfet_short_dummy.tcl
<< end >>
