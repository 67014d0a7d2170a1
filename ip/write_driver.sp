* pulls bl low for d=0 and blb low for d=1 while wenb is low
* The data gates each bitline's pull-down here, so the enable net carries small gates only and d
* drives no wide device.
.subckt write_driver bl blb d wenb vdd vss

* complement of d
xinv_p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one nor input
xinv_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* gbl = nor(wenb, d), gblb = nor(wenb, db); only one rises, so the two share their enable pull-up
xen_p en wenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shared pull-up, series with one data pfet
xbl_p gbl d en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, raises one driver gate of about 2 fF
xblb_p gblb db en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, raises one driver gate of about 2 fF
xbl_nen gbl wenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the driver off between writes
xbl_nd gbl d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xblb_nen gblb wenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the driver off between writes
xblb_nd gblb db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bitline pull-downs, one device each, as strong as the stack of two 2 um devices they replace
xdrv_bl bl gbl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls 20 fF below 10% of vdd and flips the cell within the write pulse at ss, 1.45 V
xdrv_blb blb gblb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the bl pull-down
.ends write_driver
