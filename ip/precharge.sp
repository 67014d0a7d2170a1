.subckt precharge bl blb preb vdd
xpull_bl bl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ restores a written 0 within 2 ns at ss, cold, 1.45 V
xpull_blb blb preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as the bl pull-up
xequal bl preb blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shares charge early, ends the last millivolts of imbalance
.ends precharge
