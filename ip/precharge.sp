.subckt precharge bl blb preb vdd
xpull_bl bl preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores a written 0 in about 2 ns at tt with over 5 ns left after the wordline falls at 100 MHz
xpull_blb blb preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the bl pull-up
.ends precharge
