Precharge and write driver
--------------------------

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

Directly below the array, the precharge n-well is 1.06 um from the array's n-well, which reaches
0.36 um below the array's lower edge. That is short of the 1.27 um n-well spacing, so the
precharge needs 0.21 um more clearance there. A drawing with precharge cells abutted below the
replica and data columns of the array showed only these n-well spacing errors in DRC.
