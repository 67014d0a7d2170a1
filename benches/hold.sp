bitcell hold butterfly
xcell bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

* forcing paths into the one instance
* Each resistor is switched between 1 mohm and 1e15 ohm from the control block, so both
* halves of the butterfly come from the same devices and their mismatch.
vforceq forceq 0 0
rforceq forceq xcell.q 1e15
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb) v(wl) v(vdd)
op
let supply = v(vdd)
set top = "$&supply"

* qb against forced q
alter rforceq 1e-3
dc vforceq 0 $top 0.002
wrdata sweep_q.txt v(xcell.q) v(xcell.qb) v(wl) v(vdd)

* q against forced qb
alter rforceq 1e15
alter rforceqb 1e-3
dc vforceqb 0 $top 0.002
wrdata sweep_qb.txt v(xcell.q) v(xcell.qb) v(wl) v(vdd)
.endc
.end
