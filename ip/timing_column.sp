* timing column: a column's sense latch and output latch on the replica bitline, read against the
* supply on every read, with done from its own output latch
* It takes the data columns' isolate and sae, so it resolves on the same sense enable, and rbl carries
* its sense node as a data bitline carries its column's. Its differential at sae is the replica's
* swing, several times the far cell's, so its done comes first; the restore path after done (seven
* gates to the fall of sae) covers the slower resolve of a column at the specification's 10% floor.
.subckt timing_column rbl isolate sae done vdd vss
xsense rbl vdd isolate sae out outb vdd vss sense_latch
xlatch out outb tq set hold vdd vss dout_latch
xdone out outb set hold done vdd vss done_gate
.ends timing_column
