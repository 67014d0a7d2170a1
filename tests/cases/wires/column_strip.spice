* column_strip, extracted
.subckt column_strip in out vss
R0 in mid 1k
R1 mid out 1k
Rfloat0 net_1_5_2_25 0 1e15
Cw0 in vss 0.4e-12
Cw1 mid vss 0.6e-12
Cw2 mid out 1e-13
Cw3 mid net_1_5_2_25 3e-13
Cw4 net_1_5_2_25 vss 2e-13
.ends column_strip
