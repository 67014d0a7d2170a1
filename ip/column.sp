.subckt column bl blb d preb wenb isolate sae q vdd vss
xprecharge bl blb preb vdd precharge
xwrite bl blb d wenb vdd vss write_driver
xsense bl blb isolate sae out outb vdd vss sense_latch
xlatch out outb q set hold vdd vss dout_latch
.ends column
