.subckt predecoder a0 a1 p0 p1 p2 p3 vdd vss
.ends predecoder
