Replica wordlines lighter than a data wordline
==============================================

Design
------

rwla and rwlb must each carry a data wordline's gate and wire load, so that the replica bitline
sees the timing of the farthest cell. The drawn array gives them the gate load through dummy
fingers in the load margin, and the schematic's 5 fF estimate of a wordline's wire load was removed
once the array was drawn.

Failure
-------

The first extraction of the array gave each data wordline 31.1 fF of wiring, about 1.7 fF a cell
and mostly to the ground rails on either side of the met2 wordline. rwla and rwlb, which run only
over the left edge column and the load margin, had 8.4 fF. The replica wordlines would have risen
ahead of every data wordline and fired the sense amplifiers early.

Cause and fix
-------------

The drawn replica path was far shorter than a data wordline, and no estimate stood in for the
difference. Each replica wordline now rises in the load margin on met1 to the free wordline track
of an edge row (rwla to the lower one, rwlb to the upper one) and runs along it, beside the same
rails as a data wordline. The runs are 109.5 um and 99.5 um long, and the extraction now gives
31.2 fF for rwla, rwlb and wl0 alike.
