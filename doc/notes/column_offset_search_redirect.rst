Offset search voided by a redirection
=====================================

Design
------

The sa_offset testbench finds the offset by a bisection of twelve steps over a differential of
-15% to +15% of VDD. Each step sets the differential with alterparam, runs a short transient, and
compares out with outb at the last time point, so no measure can fail and leave a stale value.

Failure
-------

The first run stopped with ``reads_one equals what?`` at every step and printed no figure.

Cause and fix
-------------

In an ngspice ``let`` expression the character ``<`` is taken as input redirection, so the
comparison ``v(out)[last] < v(outb)[last]`` was cut short and the decision vector was never made.
The comparison now uses the ``lt`` operator.
