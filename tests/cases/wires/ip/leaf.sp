.subckt leaf in out vss wire=1p
r1 in mid 1k
cmid mid vss {wire} $ wire estimate
r2 mid out 10
.ends leaf
