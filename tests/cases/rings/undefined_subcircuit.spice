* undefined_subcircuit.spice : test case, the pair built from a half that is not defined
.subckt pair_dnw_cc s da db ga gb b nw
xa da ga s b pair_half
xb db gb s b pair_half
.ends pair_dnw_cc
