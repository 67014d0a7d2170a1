Layout
======

The core is the array of Obeline-Bank with its replica column, edge ring and tap row, and the
column periphery below it. The array is drawn by tools/draw_core.py and the column periphery by
tools/draw_column.py, klayout.db scripts that ``make layout`` runs, and written to build/layout/ as
one GDS a cell. Logic design rules apply throughout. The core's own sign-off configuration (kind
analog) checks DRC, LVS and extraction of the bitcell, replica_cell, edge_cell, array, the five leaf
cells of the column periphery, the timing column and the column strip, and holds one row on the
bitcell, one on the array and one on the strip.

.. image:: ../img/bitcell.png

Bitcell
-------

The cell is symmetric under a turn of 180 degrees about its centre, so each half is drawn once.
In the left half, the access device and the pull-down share one n diffusion column, 0.55 um wide
at the access gate and 1.0 um wide at the pull-down gate. The pull-up has a p diffusion of its own
in the n-well that runs down the middle of the column. All gates are horizontal. The pull-down and
pull-up gate of an inverter is one poly line that ends in a poly contact at the cell centre, where
the other inverter's storage node arrives on local interconnect. The access gate ends in a poly
contact beside its diffusion and is lifted to the met2 wordline through a met1 pad.

Every device is drawn at its schematic size.

======== ================ ========= ========= ===========
Device   Type             w (um)    l (um)    Gate
======== ================ ========= ========= ===========
xpgq     nfet_01v8        0.55      0.15      wl
xpdq     nfet_01v8        1.0       0.15      qb
xpuq     pfet_01v8        0.42      0.15      qb
xpgqb    nfet_01v8        0.55      0.15      wl
xpdqb    nfet_01v8        1.0       0.15      q
xpuqb    pfet_01v8        0.42      0.15      q
======== ================ ========= ========= ===========

========= =====================================================================
Layer     Use
========= =====================================================================
li        storage nodes, gate contacts, straps from the taps to the contacts
met1      bitlines bl and blb and the supply line vdd, all vertical
met2      wordline wl and a ground rail on each row edge, all horizontal
met3      data wordlines over the edge and replica columns (array only)
========= =====================================================================

The cell pitch is 5.62 um by 1.34 um (7.53 um²). Rows are mirrored about each row edge,
so the bitline, ground and supply contacts, the ground rails and the n taps on a row edge are
shared by the two rows that meet there. Columns are placed side by side without mirroring.

Each cell carries its own well ties, because the sign-off checks every listed cell alone under
Magic's latch-up and well rules. A p tap strip runs along each column edge and joins the two ground
rails of the cell through local interconnect. The strip reaches 0.205 um past each row edge and its
psdm 0.33 um, so that the strip's end in an outer row of the array is enclosed by 0.125 um. An n
tap on each row edge, between the pull-ups, is contacted to the supply line. The tap pitch is
therefore the cell pitch, a p tap strip every 5.62 um across the array and an n tap in every column
on every row edge, 1.34 um apart, besides the taps of the tap row. No transistor of the array lies
more than 4.17 um from a tap of its own well, against 15 um.

The replica cell is the bitcell with one mcon from qb to the supply line and a met1 strap from the
second bitline to the supply line. Its wordline stops 0.24 um short of both cell edges. The edge
cell ties both access gates to the ground pads beside them with met1 and has no wordline. All three
share the bitcell's drawing, so every cell of the array has the same surroundings.

The tap cell is 1.24 um tall. It continues the tap strips through the tap row and carries a met2
supply band that joins the supply line of every column.

Array
-----

.. image:: ../img/array.png

From the bottom, the rows are the edge row, rows 0 to 7, the tap row, rows 8 to 15 and the edge
row. From the decoder side, the columns are the feed margin, the left edge column, the replica
column, data columns 0 to 15 and the right edge column. The instances and their connections are
those of ip/array.sp. The bitlines of the edge columns are held at vdd through vias to the tap
row's supply band.

The data wordlines run on met3 from the array's left edge over the edge and replica columns and
drop to the met2 wordline at the centre of column 0. The replica wordlines enter on met2 at the
left edge and run over the left edge column to the replica cells of rows 0 and 1 (rwla) and 2 and
3 (rwlb). The replica cells of rows 4 to 15 have their wordline strapped to a ground rail. In the
feed margin a met1 riser joins the two rows of each replica wordline. The replica wordlines carry
only their own cells and this feed (7.6 fF of wiring each in the extraction, against 31.2 fF on a
data wordline), because their driver in the control block is scaled to that light load (the note on
the replica wordline's wire). Earlier drawings added 28 dummy access gates and a 100 um run beside
an edge row to each, to copy a data wordline's load.

============================ ======= =========================================
Port                         Layer   Label
============================ ======= =========================================
bl0 to bl15, blb0 to blb15   met1    lower edge of the array
rbl                          met1    lower edge, replica column
wl0 to wl15                  met3    left edge, at each row's centre
rwla, rwlb                   met2    left edge, at rows 0 and 2
vdd                          met2    tap row's supply band
vss                          met2    ground rail below the tap row
============================ ======= =========================================

The array measures 111.88 um by 26.08 um. Its 19 columns of 5.62 um and the 4.85 um feed margin
by 18 rows of 1.34 um and the tap row of 1.24 um give 111.6 um by 25.4 um, and the shared shapes
that reach past the outer edges add the rest.

Extraction
----------

The extracted netlist is flat. The storage nodes of a data or edge cell are named by its instance in
ip/array.sp, for example xr15c15_q and xr15c15_qb for row 15, column 15. The replica cells of one
wordline are interchangeable, so their storage nodes are named by place (net_6_015_3_185 is the
node at x = 6.015 um, y = 3.185 um). Ports keep their names (wl15, bl15, rbl).

With its wiring extracted, the array no longer carries the estimated wire loads of the schematic
(7 fF a bitline and 5 fF a wordline). The extracted wiring is as follows.

============== ============= ==================================================
Net            Wiring (fF)   Note
============== ============= ==================================================
wl0, wl15      31.2          1.7 fF a cell, most of it to the ground rails
bl0, bl15      5.8 to 6.0    18 cells and the tap row
rbl            5.9           the same structure as a data bitline
rwla, rwlb     7.6           two replica cells and the feed
============== ============= ==================================================

Figures
-------

========================================= ===================== =======================================
Figure                                    Value                 Run
========================================= ===================== =======================================
cell pitch, array size, tap reach         as above              ``make layout``, printed by the script
bitcell.area_um2                          12.607 um²            ``signoff run signoff/core.toml``, lvs
array.area_um2 (row array_area)           2917.8 um²            the same run, lvs and spec
read noise margin (row cell_rnm)          344.1, 348.2 and      the same run, spec, at tt, ss and ff,
                                          329.7 mV              1.45 V and -40 C, nominal
bitcell.wiring_fF, array.wiring_fF        4.02 fF, 1091 fF      the same run, pex
net wiring in the table above             as above              ``signoff extract signoff/core.toml
                                                                array``
column_strip.area_um2 (column_strip_area) 2070.7 um²            the same run, lvs and spec
timing_column.area_um2                    115.04 um²            the same run, lvs
column_strip.wiring_fF                    513.7 fF              the same run, pex
rail wiring of the strip (below)          as below              ``signoff extract signoff/core.toml
                                                                column_strip``
========================================= ===================== =======================================

The sign-off's area figure is the bounding box of each drawing, so for a lone cell it holds the
shapes that the next row or column shares (6.12 um by 2.06 um). The pitch area is the one that
counts in the array. The whole core run, with the column periphery, takes about 13 s on eight cores.

The runs of this table are those of commit 4fcf820, which first drew the column periphery, where
the array's figures were read again: the replica wordlines' 7.6 fF and the array's 1091 fF replace
the 31.2 fF and 1155 fF of the drawing that carried a data wordline's load on each replica
wordline.

The pictures are drawn from the GDS by tools/plot_layout.py.

The sign-off's DRC does not report the kit's implant enclosure of diffusion and tap (psd.5a and
nsd.5a, 0.125 um except at a butting edge). implant_shortfalls in tools/layout_parts.py measures it,
and both drawing scripts stop if any cell they write falls short, the tap cell aside, whose strips
end at its own edges and are checked within the array. No drawn cell falls short (``make layout``
and tests/test_layout.py).

Column periphery
----------------

.. image:: ../img/column.png

The column periphery is drawn below the array as one strip of cells at the array's column pitch.
tools/draw_column.py assembles it from the leaf cells of tools/draw_drive.py, tools/draw_sense.py
and tools/draw_output.py and writes build/layout/column.gds (one data column), timing_column.gds and
column_strip.gds, with every leaf cell in a GDS of its own. All of them share the shapes of
tools/layout_parts.py. From the array down, a data column holds the precharge, the write driver, the
sense latch with its isolation devices, and the output latch with its q driver. The cells abut with
no routing between them: the bitlines continue on met1 at the array's bitline positions into the
precharge, the write driver and the isolation devices, and out and outb pass from the sense latch to
the output latch on met1 at the same positions.

The enables (preb, wenb, isolate, sae) and each cell's vdd and vss run as straight met2 rails across
the whole strip. They are fed from the left end, under the array's left edge column, where the
control block sits, and where two met3 spines join every vdd rail and every vss rail. d enters each
data column at its lower edge on met3 (x 2.66 to 2.96 um in the column) and runs up over the output
latch and the sense latch to a via2 onto the write driver's d pad. q leaves at the lower edge on met1.

The timing column sits under the replica column and is drawn from the same sense latch and output
latch at the same heights, with the done gate below. Its precharge and write driver places are
empty, with rbl passing through them on the bitline track and the strip's rails continued over
them. The sense latch's blb is held at vdd through a met1 line up into the empty write driver place
and a met3 strap to the timing column's own vdd spine.

The strip lies 1.0 um below the array, so that the precharge n-well keeps its spacing from the
array's n-well (see the precharge below). The picture of the array with its strip is drawn into
build/layout/bank_core.gds, where met1 bridges join the bitlines across the gap. The sign-off
simulates the two as separate extractions joined by the macro's netlist, so the bridges' 1 um of
met1 a bitline is not in the simulation.

.. image:: ../img/bank_core.png

============================ ======= ==========================================
Port of column_strip         Layer   Place
============================ ======= ==========================================
bl0 to bl15, blb0 to blb15   met1    upper edge, at the array's bitlines
rbl                          met1    upper edge, replica column
d0 to d15                    met3    lower edge of each data column
q0 to q15                    met1    lower edge of each data column
preb, wenb, isolate, sae     met2    left end of each rail
done                         met2    left end of the done gate's rail
vdd, vss                     met2    left end of each supply rail
============================ ======= ==========================================

Cell sizes
~~~~~~~~~~

============== ============ ======================================
Cell           Size (um)    Devices
============== ============ ======================================
precharge      5.62 x 2.24  2
write_driver   5.62 x 3.66  11
sense_latch    5.62 x 7.57  19
dout_latch     5.62 x 3.99  10
done_gate      5.62 x 3.01  8
data column    5.62 x 17.46 42
column strip   101.16 x 20.47 709 (16 columns and the timing column)
============== ============ ======================================

The extraction gives each enable rail of the strip the following wiring, the figures that the column
slice's wire loads are taken from.

========== ============= ============= ======================
Net        Strip (fF)    One column    Timing column
========== ============= ============= ======================
sae        32.8          1.8           2.0
wenb       30.8          1.6           none
preb       25.1          1.3           none
isolate    23.1          1.3           1.4
done       3.1           none          1.8
========== ============= ============= ======================

Each bitline gains 1.4 fF of wiring in the strip, against 5.8 fF in the array.

Every cell carries its own taps. No transistor of the strip lies more than 2.94 um from a tap of its
own well (printed by ``make layout``), against 15 um.

The data column's 17.46 um is the sum of its four cells. The strip adds the done gate's 3.01 um below
the timing column, and its width is the 18 column places of 5.62 um from the array's left edge column
to column 15.

Precharge and write driver
~~~~~~~~~~~~~~~~~~~~~~~~~~

The precharge and write driver cells are drawn by tools/draw_drive.py, a klayout.db script built on
the shapes of tools/layout_parts.py. ``python3 tools/draw_drive.py build/layout`` writes
build/layout/precharge.gds and build/layout/write_driver.gds and prints each cell's size and rail
positions. Both cells are 5.62 um wide, the column pitch, and abut side by side without mirroring.
The bitline tracks bl and blb run on met1 over the full height of both cells, at the array's
bitline positions. Every device is drawn at its schematic w and l, with no fingers.

The precharge cell is 2.24 um tall. Its two pull-ups sit just inside the bitline tracks, each with
its drain contacted straight up to its track and its gate contact below the diffusion. They are
mirror images about the cell's centre line. An n tap between them ties the n-well to vdd. The
n-well runs the full width from 0.70 um to 1.54 um.

The write driver cell is 3.66 um tall. The d pad and the gate contacts of d and db lie along the
lower edge, the pull-ups above them in a full-width n-well from 0.79 um to 1.99 um, and the
pull-downs above the well. The two bitline pull-downs sit at the cell's sides, each with its drain
contacted up to its track and its gate on the outer side. They are mirror images. The other five
pull-downs share one diffusion, in the order inverter, bl nor half, blb nor half. The inverter
and the bl_nd and blb_nd pull-downs have their gates in common with the pull-ups below them, and a
single poly line runs through both rows. The three gates on wenb (bl_nen, blb_nen and en_p) join
on a poly bar above the pull-downs, which has the one wenb contact. The en node runs on met1 from
the data pull-ups to en_p. db runs on met1 from the inverter's pull-up to the db gate contact, and
a met1 branch crosses over the gbl wire to the inverter's pull-down. gbl and gblb run on li across
the well edge to the bitline pull-down gates. A p tap above the pull-downs ties the substrate to
vss, and n taps at both ends of the pull-up row tie the well to vdd.

============= ====== ====== ================ =========== ==========================
Cell          Port   Layer  x (um)           y (um)      Shape
============= ====== ====== ================ =========== ==========================
both          bl     met1   1.005 to 1.235   full height through track
both          blb    met1   4.385 to 4.615   full height through track
precharge     preb   met2   full width       0.36        rail, 0.28 um tall
precharge     vdd    met2   full width       1.12        rail, 0.33 um tall
write_driver  d      met2   2.81             0.385       pad, 0.37 um square
write_driver  vdd    met2   full width       1.39        rail, 0.33 um tall
write_driver  vss    met2   full width       2.54        rail, 0.33 um tall
write_driver  wenb   met2   full width       3.255       rail, 0.28 um tall
============= ====== ====== ================ =========== ==========================

Rail positions are centres, measured from each cell's lower edge. Every port is labelled on its
metal in the cell itself.

No transistor lies more than 1.14 um (precharge) or 2.75 um (write driver) from a tap of its
own well, measured with tap_reach of tools/draw_core.py.

Both cells were checked with ``signoff run`` on a configuration of kind analog that lists them,
with parasitics "c" and one corner (tt, 1.8 V, 25 C). Both have no DRC violation in KLayout or
Magic, and both match their schematics in LVS. Two copies of each cell placed at x = 0 and
x = 5.62 um, with a schematic of two instances, also pass DRC and LVS. A precharge cell placed
on a write driver cell does as well. The extraction gives 2.79 fF of wiring in the precharge
cell and 7.44 fF in the write driver.

Directly below the array, the precharge n-well would be 1.06 um from the array's n-well, which
reaches 0.36 um below the array's lower edge, against the 1.27 um n-well spacing. A drawing with
precharge cells abutted below the replica and data columns of the array showed only these n-well
spacing errors in DRC, so the strip is placed 1.0 um below the array.

Sense latch
~~~~~~~~~~~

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
^^^^^^^^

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
^^^^^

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
^^^^

The p tap is butted onto the foot's source, above it on the centre line. The upper n-well has an n
tap at the centre, on the met1 supply bar of the latch pfets. In the lower n-well, each side's p row
ends in an n tap butted onto its last vdd source, and the two meet at the centre. A butted tap lies
0.3 um from the gate beside it. No transistor lies more than 2.94 um from a tap of its own well.

Checks
^^^^^^

The cell alone, and two copies placed side by side at x = 0 and 5.62 um against a schematic of two
instances, pass KLayout's and Magic's DRC in signoff (kind analog, kit sky130) and match in LVS. The
dummy poly lines appear in the extraction as six floating nets.

Output latch and done gate
~~~~~~~~~~~~~~~~~~~~~~~~~~

The output latch (dout_latch) is the lowest cell of every column of the strip, and the done gate
(done_gate) sits directly below the output latch of the timing column. Both are drawn by
tools/draw_output.py, which ``python3 tools/draw_output.py build/layout`` runs to write
dout_latch.gds and done_gate.gds. Both cells are 5.62 um wide, the array's column pitch, and abut
side by side without mirroring. dout_latch is 3.99 um tall and done_gate 3.01 um. Every device is
drawn at its schematic w and l as a single finger, and logic design rules apply.

In both cells the n devices lie in horizontal rows along the lower part of the cell under the vss
rail, and the p devices in rows above them under the vdd rail. The n-well runs the full width. Each
gate is one vertical poly line shared by its n and p device. Each cell carries one p tap and one n
tap, each lifted to its rail. No transistor lies more than 2.49 um from a tap of its own well in
dout_latch, or 2.00 um in done_gate.

Poly contacts are kept 0.19 um from n diffusion and 0.235 um from p diffusion,
which are Magic's licon.14 and licon.9 spacings. These two spacings and the li lanes between them
set the gap between the n and p rows.

Output latch
^^^^^^^^^^^^

The set nand is on the left under the out track, the q driver in the middle and the hold nand on the
right under the outb track. Two li lanes between the rows carry the cross-coupling. The lower lane
takes hold from the hold nand's drains to the hold gate of the set nand and to the q driver's gate.
The upper lane takes set from the set nand's drains, over the out gate, to the set gate of the hold
nand. The out and outb gates are contacted above their p rows and reach their tracks through an
mcon under the track. The q track joins both drains of the q driver and leaves at the lower edge,
as do the set and hold tracks, each from an mcon on its nand's n drain.

=========== ========= ====== ====== ==== ============
Device      Type      w (um) l (um) Gate Row
=========== ========= ====== ====== ==== ============
xset_pout   pfet_01v8 0.64   0.15   out  set nand, p
xset_phold  pfet_01v8 0.64   0.15   hold set nand, p
xset_nout   nfet_01v8 0.64   0.15   out  set nand, n
xset_nhold  nfet_01v8 0.64   0.15   hold set nand, n
xhold_poutb pfet_01v8 0.84   0.15   outb hold nand, p
xhold_pset  pfet_01v8 0.84   0.15   set  hold nand, p
xhold_noutb nfet_01v8 0.84   0.15   outb hold nand, n
xhold_nset  nfet_01v8 0.84   0.15   set  hold nand, n
xq_p        pfet_01v8 1.0    0.15   hold q driver, p
xq_n        nfet_01v8 0.5    0.15   hold q driver, n
=========== ========= ====== ====== ==== ============

Above the lanes, the height follows from the 1.0 um q pull-up, the 0.18 um well enclosure above it
and the 0.7 um that the n-well keeps from the upper edge.

Done gate
^^^^^^^^^

done_gate is one n row and one p row of four shared gates, in the order set, outb, out and hold.
The n row is mid, set, vss, outb, mid, out, done, hold, mid and the p row vdd, set, done_zero, outb,
done, out, done_one, hold, vdd, from left to right. An li strap below the n row joins the three mid
contacts. done crosses from its n drain to its p drain on an li lane between the rows and drops to
the done rail there.

The input tracks enter at the upper edge and turn towards their gates. The set and hold gates are
contacted on the lane between the rows. The out and outb gates are contacted above the p row at two
heights, because out runs from the left to the third gate and outb from the right to the second, so
the out gate's poly passes under the outb turn.

Ports
^^^^^

Tracks are 0.23 um wide and given by their left and right edges. Rails run the full width and are
given by their lower and upper edges. Other met1 keeps 0.2 um clear of the out, outb and q tracks.

========== ====== ======= =============== ========================================
Cell       Port   Layer   x (um)          y (um)
========== ====== ======= =============== ========================================
dout_latch out    met1    1.005 to 1.235  0 to 3.99, both edges
dout_latch outb   met1    4.385 to 4.615  0 to 3.99, both edges
dout_latch set    met1    0.575 to 0.805  0 to 1.065, lower edge
dout_latch hold   met1    4.815 to 5.045  0 to 1.065, lower edge
dout_latch q      met1    2.695 to 2.925  0 to 2.5, lower edge
dout_latch vss    met2    0 to 5.62       0.755 to 1.085
dout_latch vdd    met2    0 to 5.62       2.19 to 2.52
done_gate  out    met1    1.005 to 1.235  2.505 to 3.01, upper edge
done_gate  outb   met1    4.385 to 4.615  2.135 to 3.01, upper edge
done_gate  set    met1    0.575 to 0.805  1.075 to 3.01, upper edge
done_gate  hold   met1    4.815 to 5.045  1.075 to 3.01, upper edge
done_gate  vss    met2    0 to 5.62       0.54 to 0.87
done_gate  done   met2    0 to 5.62       1.05 to 1.33
done_gate  vdd    met2    0 to 5.62       1.555 to 1.885
========== ====== ======= =============== ========================================

The q track ends at the lower edge of dout_latch. Below a data column the strip's edge follows, and
in the timing column done_gate draws nothing within 0.2 um of its upper edge there. Neither cell
holds met3 or via2, so the met3 track of d (x 2.66 to 2.96 um) passes over dout_latch freely.

Checks
^^^^^^

A sign-off run of kind analog on both cells, with ip/dout_latch.sp and ip/done_gate.sp as
schematics, passes DRC with no error in KLayout's deck or Magic's rules and matches in LVS (10 and
8 devices, 7 ports each). Extraction gives 6.50 fF of wiring in dout_latch and 5.37 fF in
done_gate, of which q carries 0.65 fF and done 1.73 fF. The same checks pass on two copies of each
cell side by side and on dout_latch placed on done_gate, each against a netlist of two instances.
For the stacked pair the two cells' supplies were joined by met3 straps at the ends of their rails.

Faults
------

The core's first planted fault drops the mcon of the bitline contact from the drawing script. LVS finds
the access devices cut from their bitlines and fails. The second drops the via2 that joins column
7's d track to its write driver's pad in the strip. LVS of the strip finds d7 open and fails. Both
are patches that the sign-off applies to a copy (tests/faults).
