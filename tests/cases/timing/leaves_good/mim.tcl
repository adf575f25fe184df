set mim(side)      12.5
set mim(m3_encl)   0.14
