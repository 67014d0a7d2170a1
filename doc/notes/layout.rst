Core layout
===========

The core is the array of Obeline-Bank with its replica column, edge ring and tap row. It is drawn
by tools/draw_core.py, a klayout.db script that ``make layout`` runs, and written to build/layout/
as one GDS for each of bitcell, replica_cell, edge_cell, tap_cell and array. Logic design rules
apply throughout. The core's own sign-off configuration (kind analog) checks DRC, LVS and
extraction of the bitcell, replica_cell, edge_cell and array, and holds one row on the bitcell and
one on the array.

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
rails of the cell through local interconnect. An n tap on each row edge, between the pull-ups, is
contacted to the supply line. The tap pitch is therefore the cell pitch, a p tap strip every
5.62 um across the array and an n tap in every column on every row edge, 1.34 um apart, besides the
taps of the tap row. No transistor of the array lies more than 4.17 um from a tap of its own well,
against 15 um.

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
rwla, rwlb     31.2          with its run along an edge row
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
bitcell.wiring_fF, array.wiring_fF        4.02 fF, 1155 fF      the same run, pex
net wiring in the table above             as above              ``signoff extract signoff/core.toml
                                                                array``
========================================= ===================== =======================================

The sign-off's area figure is the bounding box of each drawing, so for a lone cell it holds the
shapes that the next row or column shares (6.12 um by 2.06 um). The pitch area is the one that
counts in the array. The sign-off run takes about 15 s on two cores, of which DRC takes 6 s, LVS 7 s
and extraction 7 s.

The pictures are drawn from the GDS by tools/plot_layout.py.

Fault
-----

The core's planted fault drops the mcon of the bitline contact from the drawing script. LVS finds
the access devices cut from their bitlines and fails.
