.subckt edge_cell bl blb vdd vss
.ends edge_cell
