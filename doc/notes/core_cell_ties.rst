Drawn cells without their own well ties
=======================================

Design
------

The first drawing of the core left the bitcell, replica and edge cells untapped. The n-well of each
column and the substrate were to be tied only by the tap row between rows 7 and 8, as the plan
places it. At a pitch of 4.94 um by 1.34 um, every transistor of the array lay within 13.2 um of that
row.

Failure
-------

The sign-off checks every listed cell on its own. Magic's full rules reported three rules on the
bitcell alone: nwell.4 (every n-well must hold an n tap connected to metal), LU.3 (p diffusion more
than 15 um from an n tap) and LU.2 (n diffusion more than 15 um from a p tap). The replica and edge
cells failed in the same way. The tap cell and the array were clean.

Cause and fix
-------------

A cell that is signed off alone must meet the well and latch-up rules alone, and the bitcell must be
signed off alone for its read noise margin. Every cell now carries its own ties, shared with its
neighbours. A p tap strip runs along each column edge and is contacted at both row edges, where local
interconnect joins it to the ground rails. An n tap sits on each row edge between the two pull-ups
and is contacted to the supply line. The strips also join the two ground rails of a cell, so each
cell's vss is one piece without the level above. The cell grew to 5.46 um wide at this step. The tap
row is kept, as the array netlist places it, and now carries the supply band that joins the columns'
supply lines.
