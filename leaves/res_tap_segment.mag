magic
tech sky130A
timestamp 1797971247
<< checkpaint >>
rect -630 -630 630 630
<< psubdiff >>
rect 117 9535 158 9541
rect 117 -210 129 9535
rect 146 -210 158 9535
rect 117 -216 158 -210
<< psubdiffcont >>
rect 129 -210 146 9535
<< xpolycontact >>
rect 0 9325 69 9541
rect 0 -216 69 0
<< xpolyres >>
rect 0 0 69 9325
<< locali >>
rect 121 -210 129 9535
rect 146 -210 154 9535
<< viali >>
rect 26 9337 43 9529
rect 26 -204 43 -12
rect 129 -210 146 9535
<< metal1 >>
rect 0 9529 69 9536
rect 0 9337 26 9529
rect 43 9337 69 9529
rect 0 9330 69 9337
rect 126 9535 149 9541
rect 0 -12 69 -5
rect 0 -204 26 -12
rect 43 -204 69 -12
rect 0 -211 69 -204
rect 126 -210 129 9535
rect 146 -210 149 9535
rect 126 -216 149 -210
<< labels >>
rlabel metal1 0 -211 69 -5 0 r0
port 1 nsew signal bidirectional
rlabel metal1 0 9330 69 9536 0 r1
port 2 nsew signal bidirectional
rlabel metal1 126 -216 149 9541 0 sub
port 3 nsew signal bidirectional
<< properties >>
string generator leaves/res_tap_segment.tcl
<< end >>
