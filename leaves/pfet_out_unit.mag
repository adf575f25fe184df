magic
tech sky130A
magscale 1 2
timestamp 1797973200
<< checkpaint >>
rect -1260 -1260 1261 1261
<< pmos >>
rect 36 0 136 48000
<< pdiff >>
rect -36 47988 36 48000
rect -36 12 -17 47988
rect 17 12 36 47988
rect -36 0 36 12
rect 136 47988 208 48000
rect 136 12 155 47988
rect 189 12 208 47988
rect 136 0 208 12
<< pdiffc >>
rect -17 12 17 47988
rect 155 12 189 47988
<< poly >>
rect 36 48081 136 48097
rect 36 48047 69 48081
rect 103 48047 136 48081
rect 36 48000 136 48047
rect 36 -26 136 0
<< polycont >>
rect 69 48047 103 48081
<< locali >>
rect 69 48081 103 48097
rect 69 48031 103 48047
rect -17 47988 17 48004
rect -17 -4 17 12
rect 155 47988 189 48004
rect 155 -4 189 12
<< viali >>
rect 69 48047 103 48081
rect -17 12 17 47988
rect 155 12 189 47988
<< metal1 >>
rect 57 48081 115 48107
rect 57 48047 69 48081
rect 103 48047 115 48081
rect 57 48041 115 48047
rect -23 47988 23 48000
rect -23 12 -17 47988
rect 17 12 23 47988
rect -23 0 23 12
rect 149 47988 195 48000
rect 149 12 155 47988
rect 189 12 195 47988
rect 149 0 195 12
<< properties >>
string generator leaves/pfet_out_unit.tcl
<< end >>
