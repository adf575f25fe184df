magic
tech sky130A
timestamp 1797971248
<< checkpaint >>
rect -630 -630 630 630
<< psubdiff >>
rect 117 8121 158 8127
rect 117 -210 129 8121
rect 146 -210 158 8121
rect 117 -216 158 -210
<< psubdiffcont >>
rect 129 -210 146 8121
<< xpolycontact >>
rect 0 7911 69 8127
rect 0 -216 69 0
<< xpolyres >>
rect 0 0 69 7911
<< locali >>
rect 121 -210 129 8121
rect 146 -210 154 8121
<< viali >>
rect 26 7923 43 8115
rect 26 -204 43 -12
rect 129 -210 146 8121
<< metal1 >>
rect 0 8115 69 8122
rect 0 7923 26 8115
rect 43 7923 69 8115
rect 0 7916 69 7923
rect 126 8121 149 8127
rect 0 -12 69 -5
rect 0 -204 26 -12
rect 43 -204 69 -12
rect 0 -211 69 -204
rect 126 -210 129 8121
rect 146 -210 149 8121
rect 126 -216 149 -210
<< labels >>
rlabel metal1 0 -211 69 -5 0 r0
port 1 nsew signal bidirectional
rlabel metal1 0 7916 69 8122 0 r1
port 2 nsew signal bidirectional
rlabel metal1 126 -216 149 8127 0 sub
port 3 nsew signal bidirectional
<< properties >>
string generator leaves/res_sense_segment.tcl
<< end >>
