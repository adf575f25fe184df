magic
tech sky130A
timestamp 1797971248
<< checkpaint >>
rect -630 -630 630 630
<< xpolycontact >>
rect 0 9325 69 9541
rect 0 -216 69 0
<< xpolyres >>
rect 0 0 69 9325
<< viali >>
rect 26 9337 43 9529
rect 26 -204 43 -12
<< metal1 >>
rect 0 9529 69 9536
rect 0 9337 26 9529
rect 43 9337 69 9529
rect 0 9330 69 9337
rect 0 -12 69 -5
rect 0 -204 26 -12
rect 43 -204 69 -12
rect 0 -211 69 -204
<< properties >>
string generator leaves/res_tap_unit.tcl
<< end >>
