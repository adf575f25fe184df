magic
tech sky130A
magscale 1 2
timestamp 1797973198
<< checkpaint >>
rect -1260 -1260 1261 1261
<< pmos >>
rect 36 0 136 16000
<< pdiff >>
rect -36 15988 36 16000
rect -36 12 -17 15988
rect 17 12 36 15988
rect -36 0 36 12
rect 136 15988 208 16000
rect 136 12 155 15988
rect 189 12 208 15988
rect 136 0 208 12
<< pdiffc >>
rect -17 12 17 15988
rect 155 12 189 15988
<< poly >>
rect 36 16081 136 16097
rect 36 16047 69 16081
rect 103 16047 136 16081
rect 36 16000 136 16047
rect 36 -26 136 0
<< polycont >>
rect 69 16047 103 16081
<< locali >>
rect 69 16081 103 16097
rect 69 16031 103 16047
rect -17 15988 17 16004
rect -17 -4 17 12
rect 155 15988 189 16004
rect 155 -4 189 12
<< viali >>
rect 69 16047 103 16081
rect -17 12 17 15988
rect 155 12 189 15988
<< metal1 >>
rect 57 16081 115 16107
rect 57 16047 69 16081
rect 103 16047 115 16081
rect 57 16041 115 16047
rect -23 15988 23 16000
rect -23 12 -17 15988
rect 17 12 23 15988
rect -23 0 23 12
rect 149 15988 195 16000
rect 149 12 155 15988
rect 189 12 195 15988
rect 149 0 195 12
<< properties >>
string generator leaves/pfet_first_unit.tcl
<< end >>
