.subckt edge_cell bl blb vdd vss
* the bitcell with its wordline on vss and qb tied to vdd, so it holds 0 from power-up on
xpdq q vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bitcell pull-down, always on
xpdqb vdd q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bitcell pull-down, kept for matching
xpuq q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell load, held off
xpuqb vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell load, kept for matching
xpgq bl vss q vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ bitcell access, gate on vss
xpgqb blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ bitcell access, gate on vss
.ends
