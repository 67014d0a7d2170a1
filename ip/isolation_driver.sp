* isolate = sae or (we_r and ce_r), one driver for the 16 columns
* The write term closes the isolation devices from the registered we, well ahead of wenb, and holds
* them closed for the whole write, so the write drivers never reach the sense nodes.
.subckt isolation_driver sae we_r ce_r isolate vdd vss
xsel_nsae open sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the devices soon after sae, four gate widths of load
xsel_nwe open we_r write_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, a write has several gate delays before wenb
xsel_nce write_mid ce_r vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two
xsel_psae open sae sel_mid vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series with the pair, opens the devices as sae falls
xsel_pwe sel_mid we_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ parallel pair
xsel_pce sel_mid ce_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ parallel pair
xdrive_p isolate open vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 34 isolation gates of 0.5 um (16 columns and the timing column) and the strip's 23 fF rail, about 40 fF
xdrive_n isolate open vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening is not timed as tightly as closing
.ends isolation_driver
