magic
tech sky130A
magscale 1 2
timestamp 1797973195
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 36 0 436 4800
<< ndiff >>
rect -36 4788 36 4800
rect -36 12 -17 4788
rect 17 12 36 4788
rect -36 0 36 12
rect 436 4788 508 4800
rect 436 12 455 4788
rect 489 12 508 4788
rect 436 0 508 12
<< ndiffc >>
rect -17 12 17 4788
rect 455 12 489 4788
<< poly >>
rect 36 4881 436 4897
rect 36 4847 219 4881
rect 253 4847 436 4881
rect 36 4800 436 4847
rect 36 -26 436 0
<< polycont >>
rect 219 4847 253 4881
<< locali >>
rect 219 4881 253 4897
rect 219 4831 253 4847
rect -17 4788 17 4804
rect -17 -4 17 12
rect 455 4788 489 4804
rect 455 -4 489 12
<< viali >>
rect 219 4847 253 4881
rect -17 12 17 4788
rect 455 12 489 4788
<< metal1 >>
rect 207 4881 265 4907
rect 207 4847 219 4881
rect 253 4847 265 4881
rect 207 4841 265 4847
rect -23 4788 23 4800
rect -23 12 -17 4788
rect 17 12 23 4788
rect -23 0 23 12
rect 449 4788 495 4800
rect 449 12 455 4788
rect 489 12 495 4788
rect 449 0 495 12
<< properties >>
string generator leaves/nfet_first_unit.tcl
<< end >>
