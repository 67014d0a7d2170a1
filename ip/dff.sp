.subckt dff d clk q qb vdd vss
.ends dff
