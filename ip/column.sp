.subckt column bl blb d preb wen isolate sae q done vdd vss
xprecharge bl blb preb vdd precharge
xwrite bl blb d wen vdd vss write_driver
xsense bl blb isolate sae out outb vdd vss sense_latch
xlatch out outb q done vdd vss dout_latch

* wire loads
cd d vss 3f
cpreb preb vss 1f
cwen wen vss 1f
cisolate isolate vss 1f
csae sae vss 1f
cout out vss 2f
coutb outb vss 2f
cq q vss 2f
cdone done vss 3f
.ends column
