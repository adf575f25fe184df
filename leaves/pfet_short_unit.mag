magic
tech sky130A
magscale 1 2
timestamp 1797978153
<< checkpaint >>
rect -1260 -1260 1261 1261
<< pmos >>
rect 36 0 66 4000
<< pdiff >>
rect -36 3988 36 4000
rect -36 12 -17 3988
rect 17 12 36 3988
rect -36 0 36 12
rect 66 3988 138 4000
rect 66 12 85 3988
rect 119 12 138 3988
rect 66 0 138 12
<< pdiffc >>
rect -17 12 17 3988
rect 85 12 119 3988
<< poly >>
rect 24 4091 78 4107
rect 24 4057 34 4091
rect 68 4057 78 4091
rect 24 4041 78 4057
rect 36 4000 66 4041
rect 36 -26 66 0
<< polycont >>
rect 34 4057 68 4091
<< locali >>
rect 34 4091 68 4107
rect 34 4041 68 4057
rect -17 3988 17 4004
rect -17 -4 17 12
rect 85 3988 119 4004
rect 85 -4 119 12
<< viali >>
rect 34 4057 68 4091
rect -17 12 17 3988
rect 85 12 119 3988
<< metal1 >>
rect 22 4091 80 4117
rect 22 4057 34 4091
rect 68 4057 80 4091
rect 22 4051 80 4057
rect -23 3988 23 4000
rect -23 12 -17 3988
rect 17 12 23 3988
rect -23 0 23 12
rect 79 3988 125 4000
rect 79 12 85 3988
rect 119 12 125 3988
rect 79 0 125 12
<< properties >>
string generator leaves/pfet_short_unit.tcl
<< end >>
