Done from a timing column
=========================

Design
------

Every read holds sae until done rises, then restores the bitlines. done was the AND, through the
completion tree, of a done gate in each of the 16 columns, each high once its own output latch held
the value read (the note on done from the latch node).

Failure
-------

In the supply split of the note on the supply current, the 16 done gates drew 19.8 uA in read
cycles and the completion tree about 7 uA more, about 13 uA of idd_ua, for a net that swings the
whole supply in every column on every read. With the other cuts of that note idd_ua was 298.04 uA
in the screening run, too close to the 300 uA limit.

Cause
-----

Sixteen done nodes, each with its wire to the completion tree and the tree's input, swing on every
read to report an event that all columns reach on the same sense enable.

Fix
---

A timing column reads the replica bitline on every read: a column's sense latch with rbl on one
side and the supply on the other, behind the shared isolation net and on the shared sae, an output
latch, and the done gate (ip/timing_column.sp, ip/done_gate.sp). Its done drives the control block
directly; the data columns have no done gate and the completion tree is gone. rbl carries the
timing column's sense node as a data bitline carries its own, in place of the dummy devices that
stood for that load.

The timing column's differential at sae is the replica's swing, several times the far cell's, so
it resolves first. The restore path from done to the fall of sae (seven gates) leaves a data column
that resolves from the specification's 10% floor time to flip its output latch; the pattern benches
at every locked corner, the far-cell mismatch rows and the heavy-load bench show it. Since the
timing column always reads the same value, its done gate also covers a read of data that its latch
already holds, as the data columns' done gates did.

The planted fault tests/faults/done_from_inverse_q.patch now swaps the latch nodes of the timing
column's done gate, so done never rises and the reads after the first never end.

Result
------

The screening run that fed column 0's done to all 16 completion inputs, with the other done gates
removed, drew 288.58 uA against 298.04 uA (the note on the
supply current, attempt 38). The committed design's figures are in the results table of the README.
