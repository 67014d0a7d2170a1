.subckt row_decoder p0 p1 p2 p3 p4 p5 p6 p7 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
.ends row_decoder
