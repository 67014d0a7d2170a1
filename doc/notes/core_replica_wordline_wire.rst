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

Later change: the load dropped
------------------------------

The copied load made each replica wordline cost as much current as a data wordline (12.2 uA each
in the finer supply split of the note on the supply current). The dummy gates and the runs beside
the edge rows were removed; each replica wordline now carries its two replica cells and a met1 feed
in the margin (7.6 fF of wiring in the extraction). Its driver in the control block (ctl_rwl_gate)
is the row gate's nand with a 0.42 um nfet and a 0.84 um pfet, scaled to that load.

With a short-channel pull-up the replica cells started so early that sae fired before the far
bitline moved. The pull-up's channel length sets their start. Each row below is one ``signoff sim
signoff/obeline_bank.toml pattern_fast`` on a scratch tree of the design with the done gates still
in every column (schematic periphery, extracted array); the rows at 0.4 um and 0.45 um are of the
committed design with the timing column.

========  ==========  ==========  ==========
Length    dv tt (%)   dv ff (%)   dv fs (%)
========  ==========  ==========  ==========
0.15 um   -0.02       -           -
0.25 um   4.71        -           -
0.35 um   30.74       10.01       -
0.40 um   36.94       21.71       46.78
0.45 um   57.99       29.05       -
0.60 um   89.04       -           -
========  ==========  ==========  ==========

dv is dv_far_pct of pattern_fast. 0.35 um left dv_fast at its 10% floor at ff and 0.45 um passed
the sense_window bound of 50% at tt, so the pull-up is 0.4 um long. The differential is steep in
this length. The far-cell mismatch benches run the kit's mismatch on every device of their column
slice (their sample decks set MC_MM_SWITCH = 1 with the kit's continuous models), so that pfet was
under mismatch in their samples too.

Later change: the row path copied
---------------------------------

The long pull-up made the window follow one pfet's ramp rather than the cell (the note on the
replica that follows the far cell). The replica wordlines now come from a copy of the row path, and
ctl_rwl_gate is the row gate with a quarter of its driver. It drives a quarter of a data wordline's
load: the two replica cells and the drawn feed, with dummy access gates in the control block for
the rest. The drawn array is unchanged.
