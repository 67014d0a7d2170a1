.subckt row_decoder p0 p1 p2 p3 p4 p5 p6 p7 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xrow0 p0 p4 wlen wl0 vdd vss wordline_gate
xrow1 p1 p4 wlen wl1 vdd vss wordline_gate
xrow2 p2 p4 wlen wl2 vdd vss wordline_gate
xrow3 p3 p4 wlen wl3 vdd vss wordline_gate
xrow4 p0 p5 wlen wl4 vdd vss wordline_gate
xrow5 p1 p5 wlen wl5 vdd vss wordline_gate
xrow6 p2 p5 wlen wl6 vdd vss wordline_gate
xrow7 p3 p5 wlen wl7 vdd vss wordline_gate
xrow8 p0 p6 wlen wl8 vdd vss wordline_gate
xrow9 p1 p6 wlen wl9 vdd vss wordline_gate
xrow10 p2 p6 wlen wl10 vdd vss wordline_gate
xrow11 p3 p6 wlen wl11 vdd vss wordline_gate
xrow12 p0 p7 wlen wl12 vdd vss wordline_gate
xrow13 p1 p7 wlen wl13 vdd vss wordline_gate
xrow14 p2 p7 wlen wl14 vdd vss wordline_gate
xrow15 p3 p7 wlen wl15 vdd vss wordline_gate

* vertical wires, 16 rows of 2.5 um at 0.15 fF/um
cp0 p0 vss 6f
cp1 p1 vss 6f
cp2 p2 vss 6f
cp3 p3 vss 6f
cp4 p4 vss 6f
cp5 p5 vss 6f
cp6 p6 vss 6f
cp7 p7 vss 6f
cwlen wlen vss 6f
.ends row_decoder
