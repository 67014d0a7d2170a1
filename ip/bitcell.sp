.subckt bitcell bl blb wl vdd vss
* tt butterflies: read snm 344 mV at 1.45 V and -40 C, hold snm 495 mV at 1.2 V and 125 C
* tt write margin 477 mV at 1.45 V and 25 C
xpdq q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.8x the access width, sets the read snm
xpdqb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.8x the access width, sets the read snm
xpuq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load, keeps the write margin
xpuqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load, keeps the write margin
xpgq bl wl q vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ above minimum for read current and matching
xpgqb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ above minimum for read current and matching
.ends
