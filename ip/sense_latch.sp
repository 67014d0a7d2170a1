.subckt sense_latch bl blb isolate sae out outb vdd vss

* isolation devices, off while isolate is high
xpass_bl sense isolate bl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch node tracks the bitline within the bitline fall time, light load on the shared isolation net
xpass_blb senseb isolate blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the bl side

* latch
xlatch_n sense senseb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ area for offset, the pair sets most of it; kept small because the sense node rides on the bitline
xlatch_nb senseb sense tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xlatch_p sense senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns on late in the resolve, half the nfet
xlatch_pb senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as its pair
xfoot tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resolve current for the smaller pair, sized against the sae load of 16 columns

* low-threshold inverters
xzero_n zero sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down for a low switching point
xzero_p zero sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against twice its nfet, so the common-mode dip never trips it
xone_n one senseb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down for a low switching point
xone_p one senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum against twice its nfet, so the common-mode dip never trips it

* outputs, high while sae is low
xout_psae out sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores out after sae falls
xout_pone out one vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xout_nsae out sae out_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two into the output latch and wire
xout_none out_mid one vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two into the output latch and wire
xoutb_psae outb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores outb after sae falls
xoutb_pzero outb zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoutb_nsae outb sae outb_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two into the output latch and wire
xoutb_nzero outb_mid zero vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two into the output latch and wire
.ends sense_latch
