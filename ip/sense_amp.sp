.subckt sense_amp bl blb wen sae out outb vdd vss
.ends sense_amp
