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

Where the time goes
-------------------

ngspice's ``rusage all`` was added to copies of two decks of the sign-off run of .ci/run on a clean
clone of commit 307a681 (schematic, one thread, two copies running at a time on 8 cores):

==========================  ============  ==================  ====================================
Deck                        Netlist       Operating point     Transient
==========================  ============  ==================  ====================================
read_fast, tt, -40 C        40 s          566 s, 531 iter.    51 s, 864 points, 4519 iterations
pattern_fast, tt, 27 C      38 s          99 s                293 s, 3745 points, 20403 iterations
==========================  ============  ==================  ====================================

The same read_fast deck given ``op`` in place of ``tran``, which leaves the ``.ic`` lines out, found its
operating point in 5.7 s and 542 iterations. With the start state held, one iteration of the
operating point costs about 1 s, against about 11 ms for one iteration of the transient. So the cold
read and stretch decks spend most of their time in the held operating point, and the pattern decks
in their transient.

The subcircuit expansion costs 40 s only because signoff runs ngspice with ``ngbehavior=hsa``; the
same deck without it took 610 s to expand (the kit's binned models are copied for each device).

Tried on short copies of the read_fast deck at tt and -40 C (transient cut to 0.2 ns), none of
which left gmin stepping sooner: the Sparse solver in place of KLU, ``bypass=0``, ``noopiter``,
``rshunt=1e12``, and a start state of the write clock gate's latch that agrees with we (below). Each
was stopped after 7 to 10 minutes, still stepping.

The start state of the write clock gate's latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch is open while the clock is low, and the read benches begin with a write, so we is high at
the start while ``.ic`` held the latch at 0 V: in the operating point of read_fast at tt and -40 C the
we source gave 186 uA into the held node and its pin sat at 1.43 V. The stimulus now starts that latch
at the level of we. This did not shorten the operating point.

The sign-off run of .ci/run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run on a clean clone of commit 307a681 took 9414 s of wall time (the spec check 8915 s), beyond
CI's 120 minutes, and ended SIGNOFF FAIL: runs that went past their 25 minute limit gave no value
(pattern_fast at fs; read_fast at tt, -40 C and two more; read_lv at ff, -40 C and one more), four
macro runs at a time.

Why a held iteration is slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cause is not found yet. ngspice's CKTload (read in a public copy of the ngspice sources)
enforces each ``.ic`` node of a transient's operating point at every iteration with a search of the
matrix against every node of the circuit, but holding fewer nodes did not help. Two more trials on
the short read_fast deck at tt and -40 C, each against the same deck as it stands (652 s, 583
iterations, three other runs on the machine):

* One node of each cross-coupled pair held (q of every cell and edge cell, the holding node of each
  output latch; 371 held nodes in place of 713): 717 s, the same 583 iterations. Not kept.
* The storage nodes set by ``.nodeset``, which ngspice enforces only in the first iterations, and 61
  nodes still held: 395 s, but gmin stepping lost the start state, and every cell of the array ended
  its operating point at 0.71 V on both sides. It cannot be used.

The sign-off now runs six macro runs at a time in place of four (each holds about 3.3 GB of the
machine's 24 GB) with ``patience = 2``, which doubles each run's time-out. A run of .ci/run on a
clean clone of commit 69dffc6 made that way was stopped unfinished, 37 minutes into its spec check,
when the session that started it ended. By then 9 of its 35 macro runs had finished: pattern_fast at
all five corners (errors 0, write_q_moves 0, sae_overruns 0; fs at 2.6447 ns took about 32 minutes)
and pattern_lv at tt, ss, ff and sf (errors 0). Each run had about 63% of a core with six at a time,
against about 62% with four in the 307a681 run. At that pace the whole run would pass CI's 120
minutes again, so a cheaper held operating point is still open (signoff/pending).
