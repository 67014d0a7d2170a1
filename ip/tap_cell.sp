.subckt tap_cell vdd vss
.ends tap_cell
