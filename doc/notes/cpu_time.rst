Operating point of the macro benches
====================================

Design
------

Every macro bench starts from a set state: the cells hold the pattern's start data, the output
latches hold the start q, the registers are cleared and the phase latch and the write clock gate's
latch are shut (``.ic`` lines written by obeline/stimulus.py). ngspice finds the operating point
with those nodes held and starts the transient from it. The decks run on one thread with a maximum
step of 100 ps (200 ps in low-voltage mode) and save only what they measure.

Failure
-------

When cold, the operating point costs minutes. read_fast at tt, 1.62 V and -40 C took 6 min 22 s of
one core against 1 min 41 s at 125 C (``signoff sim signoff/obeline_bank.toml read_fast --corner
tt`` on the tree of the commit that gates done on the output latch). Direct Newton iteration fails
and dynamic gmin stepping takes nearly all of that time.

Five other starts were tried on short copies of the cold decks, each on one core:

==========================  ===========  =============================================
Start                       Time         Start state
==========================  ===========  =============================================
operating point             over 5 min   as set (3 ns of read_fast, stopped)
``.nodeset``                95 s         output latches left at 0.83 V, metastable
``optran 0 0 0``            21 s         ``.ic`` values ignored, every q at 0 V
``gminsteps=0``             over 4 min   source stepping (45 ns of pattern_fast at ss, stopped)
``itl1=1000``               over 2.7 min still in direct Newton iteration (same deck, stopped)
``uic``                     18 s         as set, other nodes from 0 V
==========================  ===========  =============================================

``uic`` was taken first, and a whole sign-off run showed why it cannot stay. With every node that has
no start value at 0 V, the register outputs, the phase comparison and the bitlines begin at the
wrong level, and the control starts an access before the first clock edge. pattern_fast at ss and fs
and pattern_lv at ff each read their first two words wrong (32 errors, and 16 q bits moving in the
writes that followed). At ss, wordline 15 was high from 2 to 9 ns while the bitlines were being
written. The same ss deck started from the operating point had no such access.

Cause and fix
-------------

Only the operating point resolves every node that the stimulus does not set. The decks use it again
and their CPU time is what it costs.

CPU time
--------

Each figure is the wall time of one single-thread ngspice run in the sign-off run made with
``make signoff`` (four runs at a time on 8 cores), from its netlist to its last log line, schematic.

============  =========  ===============  ==================  =================
Bench         Simulated  At tt            At the corners      Plan's budget
============  =========  ===============  ==================  =================
pattern_fast  290 ns     5.3 min          7.4 to 12.2 min     2 min
pattern_lv    580 ns     7.3 min          6.6 to 7.4 min      4 min
read_fast     70 ns      6.5 min (125 C)  2.2 to 7.4 min
read_lv       140 ns     5.1 to 5.2 min   2.7 to 9.1 min
stretch       2 x 40 ns  3.2 min          3.5 to 5.9 min
============  =========  ===============  ==================  =================

read_fast at tt and -40 C ran into its 8 minute time-out in that run, still in gmin stepping, so the
macro benches now allow 25 to 30 minutes. The whole sign-off took about 66 minutes against the plan's
30. The pattern benches and the whole run are over their budgets and stand in signoff/pending. No
more than four macro runs fit in memory at once, because each holds about 3.3 GB.
