.subckt tap_cell vdd vss
* well and substrate taps only, so the schematic has no device
.ends
