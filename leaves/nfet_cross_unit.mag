magic
tech sky130A
magscale 1 2
timestamp 1797973196
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmos >>
rect 36 0 436 4600
<< ndiff >>
rect -36 4588 36 4600
rect -36 12 -17 4588
rect 17 12 36 4588
rect -36 0 36 12
rect 436 4588 508 4600
rect 436 12 455 4588
rect 489 12 508 4588
rect 436 0 508 12
<< ndiffc >>
rect -17 12 17 4588
rect 455 12 489 4588
<< poly >>
rect 36 4681 436 4697
rect 36 4647 219 4681
rect 253 4647 436 4681
rect 36 4600 436 4647
rect 36 -26 436 0
<< polycont >>
rect 219 4647 253 4681
<< locali >>
rect 219 4681 253 4697
rect 219 4631 253 4647
rect -17 4588 17 4604
rect -17 -4 17 12
rect 455 4588 489 4604
rect 455 -4 489 12
<< viali >>
rect 219 4647 253 4681
rect -17 12 17 4588
rect 455 12 489 4588
<< metal1 >>
rect 207 4681 265 4707
rect 207 4647 219 4681
rect 253 4647 265 4681
rect 207 4641 265 4647
rect -23 4588 23 4600
rect -23 12 -17 4588
rect 17 12 23 4588
rect -23 0 23 12
rect 449 4588 495 4600
rect 449 12 455 4588
rect 489 12 495 4588
rect 449 0 495 12
<< properties >>
string generator leaves/nfet_cross_unit.tcl
<< end >>
