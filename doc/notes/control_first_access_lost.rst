First access lost to the phase latch
====================================

Design
------

The dummy register toggles on every rising edge. toggled compares its phase, two gates later (tqd),
with the phase latch ph, which holds the phase of the last finished access. The latch is open while
ce_r is low, so that ph follows tqd while the macro is idle, and closes when ce_r rises at the
access's own edge. toggled then rises once tqd takes its new value and starts the access.

Failure
-------

The far column bench under mismatch at ss (``signoff sim signoff/obeline_bank.toml far_cell_fast
--corner ss``, 25 samples) read a wrong word in 3 samples, each time at the first read after ce
rose (samples 5, 15 and 20). A copy of the bench that saves the control block's nodes showed, in
sample 5, ce_r and tqd changing on the same edge: ph was caught at 0.51 V of 1.62 V and then
followed tqd, toggled rose to 1.27 V and fell back, and no wordline rose. The reads after it were
right.

Cause
-----

When the replica redesign started the replica wordlines from toggled, the two delay stages between
the dummy register and tqd were removed (four had been there). The latch's input then changed about
as soon as ce_r closed the latch, so the first edge with ce high was a race between the ce register
and the dummy register, which mismatch decides at ss.

Fix
---

The latch now takes the phase from two more stages after tqd (tql), while the comparison keeps
tqd. ce_r closes the latch about two gate delays before its input moves, as before the redesign, and
the replica's start is not delayed. The rows far_cell_reads_fast and far_cell_reads_lv hold every
mismatch sample of the far column benches to no wrong read at ss, sf and ff.
