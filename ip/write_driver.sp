.subckt write_driver bl blb d wen vdd vss
.ends write_driver
