.subckt precharge bl blb preb vdd
xpull_bl bl preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores a written 0 in about 1.3 ns at tt, a quarter of the time left after the wordline falls at 100 MHz
xpull_blb blb preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as the bl pull-up
xequal bl preb blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shares charge early, ends the last millivolts of imbalance
.ends precharge
