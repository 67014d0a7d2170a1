Second butterfly sweep reused the first
=======================================

Design
------

The butterfly testbenches force q and then qb of the one cell instance through a
resistor that is switched between 1 mohm and 1e15 ohm, and write each DC sweep to
its own file (sweep_q.txt and sweep_qb.txt).

Failure
-------

In the first scratch run of this testbench, on the symmetric placeholder cell, both
files held the same curve with q as the forced node. ngspice reported a syntax
error on the second ``dc`` command but finished the run.

Cause and fix
-------------

The sweep limit was taken from a vector (``let supply = v(vdd)``) inside the
``dc`` command. After the first ``dc`` the current plot is that sweep, where the
vector does not exist, so the second ``dc`` was skipped and ``wrdata`` wrote the
first sweep again. The supply is now copied into a shell variable
(``set top = "$&supply"``) before either sweep.

The post script also checks that the forced node in each file follows the sweep
variable within 5 mV, so a repeated or swapped file fails instead of giving a
margin.
