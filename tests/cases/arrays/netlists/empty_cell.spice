* empty_cell.spice : test case, a subcircuit with wiring only
.subckt res_t a0 a1 sub
Cw0 a0 sub 1e-15
.ends res_t
