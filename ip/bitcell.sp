.subckt bitcell bl blb wl vdd vss
xpd0 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpd1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpu0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpu1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
