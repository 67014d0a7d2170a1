Sense latch
-----------

The sense latch is the third cell of the column strip, below the write driver. It is drawn by
tools/draw_sense.py (``python3 tools/draw_sense.py build/layout``) into build/layout/sense_latch.gds
and measures 5.62 um by 7.57 um. Every device is drawn at its size in ip/sense_latch.sp, and logic
design rules apply.

The cell is drawn as a left half and its mirror image about the centre line (x = 2.81 um), with the
foot, the taps and the isolate contact on that line. The left half carries bl, sense and the out
side, and the right half blb, senseb and the outb side. From the top, each half holds:

- One p strip shared by the isolation device and the latch pfet, in the order bl, isolate gate,
  sense, latch gate and vdd, under the bitline track.
- The latch nfet, with the foot between the two latch nfets.
- The inverter fed by the far node (one on the left, zero on the right) and the out stack, with
  their nfets in one row and their pfets in a row in the lower n-well.

The two crossing runs of the latch lie between the latch nfets and the pfet strips. The isolate gate
is one poly line across both pfet strips, contacted at the centre. The foot's gate drops to a
contact on each side that it shares with the sae gate of that side's out stack. A met1 line at each
side edge takes vdd from the rail up to the upper n-well.

Matching
~~~~~~~~

The latch's offset sets the smallest bitline differential that a read resolves, so the pairs are
drawn for matching rather than area. All latch gates are horizontal, so current runs vertically, and
the mirror image about a vertical line keeps every source on the same side of its gate. The two
latch nfets are therefore twins with the same orientation and current direction, and the foot sits
between them with its gate horizontal too and its tail row in line with theirs. Each latch nfet gate
has a dummy poly line 75 nm beyond each end of its diffusion, off the diffusion and left floating,
so both edges of the gate see the same poly. The latch pfets have such a dummy beyond their vdd row,
and the isolation gate is their poly neighbour beyond the sense row.

Apart from the crossing, the cell is exactly its own mirror image, so sense and senseb have the same
wiring and the same neighbours. Each node runs on li from its node line (x = 1.75 um from its edge)
to the far side's gate line (x = 0.4 um from the far edge), sense on the lower run and senseb on the
upper one. Each node line crosses the other run on a met1 bridge. The runs are of one length and so
are the bridges, and each node has two mcons. The extraction gives 2.23 fF of wiring on sense and
2.20 fF on senseb. The difference comes from the runs' neighbours, because the lower run passes the
foot's p tap and the upper run the supply rows of the latch pfets.

Ports
~~~~~

The rails run the full width on met2 and are labelled at the centre. The tracks are met1.

========== ======= ================================================
Port       Layer   Place (um)
========== ======= ================================================
bl         met1    x 1.005 to 1.235, from y 6.40 to the upper edge
blb        met1    x 4.385 to 4.615, from y 6.40 to the upper edge
out        met1    x 1.005 to 1.235, from the lower edge
outb       met1    x 4.385 to 4.615, from the lower edge
vdd        met2    rail at y 1.09, 0.33 tall
vss        met2    rail at y 2.20, 0.33 tall
sae        met2    rail at y 2.995, 0.28 tall
isolate    met2    rail at y 6.41, 0.28 tall
========== ======= ================================================

The cell has no met3 and no via2, so the d track (x 2.66 um to 2.96 um) passes over it freely.

Taps
~~~~

The p tap is butted onto the foot's source, above it on the centre line. The upper n-well has an n
tap at the centre, on the met1 supply bar of the latch pfets. In the lower n-well, each side's p row
ends in an n tap butted onto its last vdd source, and the two meet at the centre. A butted tap lies
0.3 um from the gate beside it. No transistor lies more than 2.94 um from a tap of its own well.

Checks
~~~~~~

The cell alone, and two copies placed side by side at x = 0 and 5.62 um against a schematic of two
instances, pass KLayout's and Magic's DRC in signoff (kind analog, kit sky130) and match in LVS. The
dummy poly lines appear in the extraction as six floating nets.
