* one column's sense amplifier with its own isolation driver, as the offset testbench sees it
.subckt sense_amp bl blb wen sae out outb vdd vss
xdriver sae wen vdd isolate vdd vss isolation_driver
xlatch bl blb isolate sae out outb vdd vss sense_latch
.ends sense_amp
