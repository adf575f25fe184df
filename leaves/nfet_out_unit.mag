magic
tech sky130A
magscale 1 2
timestamp 1797973197
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 36 0 236 12000
<< ndiff >>
rect -36 11988 36 12000
rect -36 12 -17 11988
rect 17 12 36 11988
rect -36 0 36 12
rect 236 11988 308 12000
rect 236 12 255 11988
rect 289 12 308 11988
rect 236 0 308 12
<< ndiffc >>
rect -17 12 17 11988
rect 255 12 289 11988
<< poly >>
rect 36 12081 236 12097
rect 36 12047 119 12081
rect 153 12047 236 12081
rect 36 12000 236 12047
rect 36 -26 236 0
<< polycont >>
rect 119 12047 153 12081
<< locali >>
rect 119 12081 153 12097
rect 119 12031 153 12047
rect -17 11988 17 12004
rect -17 -4 17 12
rect 255 11988 289 12004
rect 255 -4 289 12
<< viali >>
rect 119 12047 153 12081
rect -17 12 17 11988
rect 255 12 289 11988
<< metal1 >>
rect 107 12081 165 12107
rect 107 12047 119 12081
rect 153 12047 165 12081
rect 107 12041 165 12047
rect -23 11988 23 12000
rect -23 12 -17 11988
rect 17 12 23 11988
rect -23 0 23 12
rect 249 11988 295 12000
rect 249 12 255 11988
rect 289 12 295 11988
rect 249 0 295 12
<< properties >>
string generator leaves/nfet_out_unit.tcl
<< end >>
