* wlen enables the four lines of the high address pair, and each row gate takes one of them with a
* line of the low pair, so wlen drives four gates and only the selected enabled line moves
.subckt row_decoder p0 p1 p2 p3 p4 p5 p6 p7 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xen4 p4 wlen g4 vdd vss row_enable
xen5 p5 wlen g5 vdd vss row_enable
xen6 p6 wlen g6 vdd vss row_enable
xen7 p7 wlen g7 vdd vss row_enable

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
