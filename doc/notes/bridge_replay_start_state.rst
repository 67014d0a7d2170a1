Bridge replay from a state the run never reached
================================================

Design
------

The behavioural column of the resistive-bridge study replays each run as a table of next states
and read outputs, for each state of the cell and each event. Combinations that the run never
reached behave fault-free.

Failure
-------

The first replay of the q_qb cases at 1 kohm and 10 kohm passed March C-, although the run showed
the bridged cell with no state after every write and its reads returning either value.

Cause and fix
-------------

The behavioural column started every cell in the checkerboard, so the bridged cell started at 0.
The run had left it with no state from the supply ramp on, so writes from 0 had never been seen,
took the fault-free default, and the cell behaved as a good one for the whole test. The table now
carries the state in which the run left the bridged cell after power-up, and the replay starts
from it. Both cases are caught at word 15 in element 1.

A second slip in the same run: reads of a cell with no state were not judged at all, so the q_qb
cases showed NSF without the weak reads that come with it. Such a read is now judged against the
expected value, and a differential under 10% of the supply counts as a weak read.
