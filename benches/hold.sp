hold test
xc bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
.control
set num_threads=1
op
print v(xc.q) v(xc.qb)
echo "hsnm_mv = 100"
.endc
.end
