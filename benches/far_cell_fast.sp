obeline_bank far column, word 15 read after word 14, fast mode at vdd
.include ip/column.sp
.include benches/far_cell_column.sp
xr15 bl blb wl15 vdd vss bitcell
.param vsup={vdd}

* supply ramp, then ce low for two rising edges
vsupply vdd 0 pwl(0 0 2n {vsup})
vss vss 0 0
vclk clk_source 0 pwl(0 0 9.95n 0 10.05n {vsup} 14.95n {vsup} 15.05n 0 19.95n 0 20.05n {vsup} 24.95n {vsup} 25.05n 0 29.95n 0 30.05n {vsup} 34.95n {vsup} 35.05n 0 39.95n 0 40.05n {vsup} 44.95n {vsup} 45.05n 0 49.95n 0 50.05n {vsup} 54.95n {vsup} 55.05n 0 59.95n 0 60.05n {vsup} 64.95n {vsup} 65.05n 0 69.95n 0 70.05n {vsup} 74.95n {vsup} 75.05n 0)
rclk clk_source clk 1k
vce ce_source 0 pwl(0 0 24.95n 0 25.05n {vsup} 64.95n {vsup} 65.05n 0)
rce ce_source ce 1k
vwe we_source 0 pwl(0 0)
rwe we_source we 1k
vp2 p2_source 0 pwl(0 0 24.95n 0 25.05n {vsup} 34.95n {vsup} 35.05n 0 44.95n 0 45.05n {vsup} 54.95n {vsup} 55.05n 0)
rp2 p2_source p2 1k
vp3 p3_source 0 pwl(0 0 34.95n 0 35.05n {vsup} 44.95n {vsup} 45.05n 0 54.95n 0 55.05n {vsup})
rp3 p3_source p3 1k
vp7 p7_source 0 pwl(0 0 24.95n 0 25.05n {vsup})
rp7 p7_source p7 1k
vlv lv_source 0 0
rlv lv_source lv 1k
cq q vss 10f

* start state: the column holds the checkerboard (1 in even rows), q holds 0; registers and latches
* start 0.4 V apart so that mismatch cannot turn them over during the ramp
.ic v(xr0.q)=0.15 v(xr0.qb)=0
.ic v(xr1.qb)=0.15 v(xr1.q)=0
.ic v(xr2.q)=0.15 v(xr2.qb)=0
.ic v(xr3.qb)=0.15 v(xr3.q)=0
.ic v(xr4.q)=0.15 v(xr4.qb)=0
.ic v(xr5.qb)=0.15 v(xr5.q)=0
.ic v(xr6.q)=0.15 v(xr6.qb)=0
.ic v(xr7.qb)=0.15 v(xr7.q)=0
.ic v(xr8.q)=0.15 v(xr8.qb)=0
.ic v(xr9.qb)=0.15 v(xr9.q)=0
.ic v(xr10.q)=0.15 v(xr10.qb)=0
.ic v(xr11.qb)=0.15 v(xr11.q)=0
.ic v(xr12.q)=0.15 v(xr12.qb)=0
.ic v(xr13.qb)=0.15 v(xr13.q)=0
.ic v(xr14.q)=0.15 v(xr14.qb)=0
.ic v(xr15.qb)=0.15 v(xr15.q)=0
.ic v(xcol.hold)=0.4 v(xcol.set)=0
.ic v(xrp0.sb)=0.4 v(xrp0.s)=0
.ic v(xrp1.sb)=0.4 v(xrp1.s)=0
.ic v(xrp2.sb)=0.4 v(xrp2.s)=0
.ic v(xrp3.sb)=0.4 v(xrp3.s)=0
.ic v(xrp4.sb)=0.4 v(xrp4.s)=0
.ic v(xrp5.sb)=0.4 v(xrp5.s)=0
.ic v(xrp6.sb)=0.4 v(xrp6.s)=0
.ic v(xrp7.sb)=0.4 v(xrp7.s)=0
.ic v(xrce.sb)=0.4 v(xrce.s)=0
.ic v(xrwe.sb)=0.4 v(xrwe.s)=0
.ic v(xctl.xdummy.sb)=0.4 v(xctl.xdummy.s)=0
.ic v(xctl.phb)=0.4 v(xctl.xph.m)=0
.ic v(xcg.mb)=0.4 v(xcg.m)=0
.ic v(xcga.mb)=0.4 v(xcga.m)=0

.save v(clk) v(vdd) v(bl) v(blb) v(sae) v(q) v(wl14) v(wl15)
.tran 10p 75n 0 100p uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata far_cell_fast.data v(clk) v(vdd) v(bl) v(blb) v(sae) v(q) v(wl14) v(wl15)
.endc
.end
