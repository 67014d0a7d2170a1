.subckt replica_cell rbl wl vdd vss
.ends replica_cell
