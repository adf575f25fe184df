magic
tech sky130A
magscale 1 2
timestamp 1797973199
<< checkpaint >>
rect -1260 -1260 1261 1261
<< pmos >>
rect 36 0 136 15333
<< pdiff >>
rect -36 15321 36 15333
rect -36 12 -17 15321
rect 17 12 36 15321
rect -36 0 36 12
rect 136 15321 208 15333
rect 136 12 155 15321
rect 189 12 208 15321
rect 136 0 208 12
<< pdiffc >>
rect -17 12 17 15321
rect 155 12 189 15321
<< poly >>
rect 36 15414 136 15430
rect 36 15380 69 15414
rect 103 15380 136 15414
rect 36 15333 136 15380
rect 36 -26 136 0
<< polycont >>
rect 69 15380 103 15414
<< locali >>
rect 69 15414 103 15430
rect 69 15364 103 15380
rect -17 15321 17 15337
rect -17 -4 17 12
rect 155 15321 189 15337
rect 155 -4 189 12
<< viali >>
rect 69 15380 103 15414
rect -17 12 17 15321
rect 155 12 189 15321
<< metal1 >>
rect 57 15414 115 15440
rect 57 15380 69 15414
rect 103 15380 115 15414
rect 57 15374 115 15380
rect -23 15321 23 15333
rect -23 12 -17 15321
rect 17 12 23 15321
rect -23 0 23 12
rect 149 15321 195 15333
rect 149 12 155 15321
rect 189 12 195 15321
rect 149 0 195 12
<< properties >>
string generator leaves/pfet_cross_unit.tcl
<< end >>
