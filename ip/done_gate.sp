* done = (not out and not hold) or (not outb and not set), from an output latch's own nodes
* Each term looks at the latch node that flips second, so done rises only once the latch holds the
* new value by itself. No q pin is in it, so no load on q can stretch sae.
.subckt done_gate out outb set hold done vdd vss
xdone_pout done out done_one vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two into the control block's done input and a short wire
xdone_phold done_one hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two
xdone_poutb done outb done_zero vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two
xdone_pset done_zero set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two
xdone_nout done out done_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls done low once sae falls
xdone_nhold done hold done_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel with out
xdone_noutb done_mid outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two
xdone_nset done_mid set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel with outb
.ends done_gate
