Output latch and done gate
--------------------------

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
~~~~~~~~~~~~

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
~~~~~~~~~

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
~~~~~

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
~~~~~~

A sign-off run of kind analog on both cells, with ip/dout_latch.sp and ip/done_gate.sp as
schematics, passes DRC with no error in KLayout's deck or Magic's rules and matches in LVS (10 and
8 devices, 7 ports each). Extraction gives 6.50 fF of wiring in dout_latch and 5.37 fF in
done_gate, of which q carries 0.65 fF and done 1.73 fF. The same checks pass on two copies of each
cell side by side and on dout_latch placed on done_gate, each against a netlist of two instances.
For the stacked pair the two cells' supplies were joined by met3 straps at the ends of their rails.
