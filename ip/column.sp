.subckt column bl blb d preb wenb isolate sae q vdd vss
xprecharge bl blb preb vdd precharge
xwrite bl blb d wenb vdd vss write_driver
xsense bl blb isolate sae out outb vdd vss sense_latch
xlatch out outb q set hold vdd vss dout_latch

* wire loads
cd d vss 3f
cpreb preb vss 1f
cwenb wenb vss 1f
cisolate isolate vss 1f
csae sae vss 1f
cout out vss 2f
coutb outb vss 2f
cq q vss 2f
.ends column
