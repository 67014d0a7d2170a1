* wlen enables the four lines of the high address pair, and each row gate takes one of them with a
* line of the low pair, so wlen drives four gates and only the selected enabled line moves
.subckt row_decoder p0 p1 p2 p3 p4 p5 p6 p7 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* g4 = p4 and wlen
xe4_na e4 wlen e4_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wlen arrives last, so it sits next to the output
xe4_nb e4_mid p4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xe4_pa e4 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xe4_pb e4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xg4_n g4 e4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four row gate inputs and a short wire, about 12 fF
xg4_p g4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet for balanced edges

* g5 = p5 and wlen
xe5_na e5 wlen e5_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wlen arrives last, so it sits next to the output
xe5_nb e5_mid p5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xe5_pa e5 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xe5_pb e5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xg5_n g5 e5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four row gate inputs and a short wire, about 12 fF
xg5_p g5 e5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet for balanced edges

* g6 = p6 and wlen
xe6_na e6 wlen e6_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wlen arrives last, so it sits next to the output
xe6_nb e6_mid p6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xe6_pa e6 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xe6_pb e6 p6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xg6_n g6 e6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four row gate inputs and a short wire, about 12 fF
xg6_p g6 e6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet for balanced edges

* g7 = p7 and wlen
xe7_na e7 wlen e7_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wlen arrives last, so it sits next to the output
xe7_nb e7_mid p7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xe7_pa e7 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xe7_pb e7 p7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xg7_n g7 e7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four row gate inputs and a short wire, about 12 fF
xg7_p g7 e7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet for balanced edges

xrow0 p0 g4 wl0 vdd vss wordline_gate
xrow1 p1 g4 wl1 vdd vss wordline_gate
xrow2 p2 g4 wl2 vdd vss wordline_gate
xrow3 p3 g4 wl3 vdd vss wordline_gate
xrow4 p0 g5 wl4 vdd vss wordline_gate
xrow5 p1 g5 wl5 vdd vss wordline_gate
xrow6 p2 g5 wl6 vdd vss wordline_gate
xrow7 p3 g5 wl7 vdd vss wordline_gate
xrow8 p0 g6 wl8 vdd vss wordline_gate
xrow9 p1 g6 wl9 vdd vss wordline_gate
xrow10 p2 g6 wl10 vdd vss wordline_gate
xrow11 p3 g6 wl11 vdd vss wordline_gate
xrow12 p0 g7 wl12 vdd vss wordline_gate
xrow13 p1 g7 wl13 vdd vss wordline_gate
xrow14 p2 g7 wl14 vdd vss wordline_gate
xrow15 p3 g7 wl15 vdd vss wordline_gate

* vertical wires: 16 rows of 2.5 um at 0.15 fF/um for the low pair, the high pair and wlen, four rows for each enabled line
cp0 p0 vss 6f
cp1 p1 vss 6f
cp2 p2 vss 6f
cp3 p3 vss 6f
cp4 p4 vss 6f
cp5 p5 vss 6f
cp6 p6 vss 6f
cp7 p7 vss 6f
cg4 g4 vss 2f
cg5 g5 vss 2f
cg6 g6 vss 2f
cg7 g7 vss 2f
cwlen wlen vss 6f
.ends row_decoder
