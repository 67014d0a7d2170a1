.subckt dout_latch out outb q done vdd vss
.ends dout_latch
