magic
tech sky130A
magscale 1 2
timestamp 1797978152
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 36 0 66 400
<< ndiff >>
rect -36 388 36 400
rect -36 12 -17 388
rect 17 12 36 388
rect -36 0 36 12
rect 66 388 138 400
rect 66 12 85 388
rect 119 12 138 388
rect 66 0 138 12
<< ndiffc >>
rect -17 12 17 388
rect 85 12 119 388
<< poly >>
rect 24 491 78 507
rect 24 457 34 491
rect 68 457 78 491
rect 24 441 78 457
rect 36 400 66 441
rect 36 -26 66 0
<< polycont >>
rect 34 457 68 491
<< locali >>
rect 34 491 68 507
rect 34 441 68 457
rect -17 388 17 404
rect -17 -4 17 12
rect 85 388 119 404
rect 85 -4 119 12
<< viali >>
rect 34 457 68 491
rect -17 12 17 388
rect 85 12 119 388
<< metal1 >>
rect 22 491 80 517
rect 22 457 34 491
rect 68 457 80 491
rect 22 451 80 457
rect -23 388 23 400
rect -23 12 -17 388
rect 17 12 23 388
rect -23 0 23 12
rect 79 388 125 400
rect 79 12 85 388
rect 119 12 125 388
rect 79 0 125 12
<< properties >>
string generator leaves/nfet_short_unit.tcl
<< end >>
