set res(width)    0.69
set res(head)     2.16
set res(model)    sky130_fd_pr__res_xhigh_po_0p69
set res(tap_l)    50.5
set res(sense_l)  40.25
