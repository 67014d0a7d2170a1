bitcell write margin
xcell bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}

* set q high through blb, then sweep bl down
* The 1 us ramp keeps the flip within about 1 mV of the static point.
vblb blb 0 pwl(0 {vdd} 5n {vdd} 6n 0 25n 0 26n {vdd})
vbl bl 0 pwl(0 {vdd} 50n {vdd} 1050n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bl) v(blb) v(wl) v(vdd) v(xcell.q) v(xcell.qb)
tran 0.1n 1060n 0 1n
wrdata wm_sweep.txt v(bl) v(blb) v(wl) v(vdd) v(xcell.q) v(xcell.qb)
.endc
.end
