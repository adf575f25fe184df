magic
tech sky130A
timestamp 1797971248
<< checkpaint >>
rect -630 -630 630 630
<< xpolycontact >>
rect 0 7911 69 8127
rect 0 -216 69 0
<< xpolyres >>
rect 0 0 69 7911
<< viali >>
rect 26 7923 43 8115
rect 26 -204 43 -12
<< metal1 >>
rect 0 8115 69 8122
rect 0 7923 26 8115
rect 43 7923 69 8115
rect 0 7916 69 7923
rect 0 -12 69 -5
rect 0 -204 26 -12
rect 43 -204 69 -12
rect 0 -211 69 -204
<< properties >>
string generator leaves/res_sense_unit.tcl
<< end >>
