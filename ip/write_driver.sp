.subckt write_driver bl blb d wen vdd vss

* complement of d
xinv_p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one stack gate
xinv_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bl stack, pulls bl low for d=0
xen_bl bl wen pull_bl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two pulls 20 fF below 10% of vdd and flips the cell in 0.5 ns at ss, 1.45 V
xdata_bl pull_bl db vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the enable device

* blb stack, pulls blb low for d=1
xen_blb blb wen pull_blb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the bl stack
xdata_blb pull_blb d vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the bl stack
.ends write_driver
