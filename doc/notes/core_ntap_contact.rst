n tap against the inverter gate contacts
========================================

Design
------

Each row edge of the bitcell holds an n tap at the cell centre, between the two pull-up diffusions.
The poly contacts of the two inverter gates lie at the same centre, 0.43 um inside the row edges.

Failure
-------

Magic's full rules reported licon.14 (poly contact less than 0.19 um from diffusion or tap) between
each gate contact and the n tap, diff/tap.10 (n-well overlap of an n tap under 0.18 um) where the n
tap of a lone cell reached the end of its n-well, and licon.7 (tap overlap of its contact under
0.12 um in one direction) at the contacts of the p tap strip.

Cause and fix
-------------

The n tap reached 0.22 um into the cell, 0.125 um from the gate contact. It now reaches 0.155 um,
which leaves 0.19 um. It is 0.41 um wide, so that its contact keeps 0.12 um of overlap along the row
edge. Keeping 0.27 um between it and the pull-up diffusions on both sides widened the cell by
0.16 um, to 5.62 um. The n-well now ends 0.36 um beyond the row edges and the p tap strip 0.205 um,
which gives both overlap rules their margin in a lone cell.
