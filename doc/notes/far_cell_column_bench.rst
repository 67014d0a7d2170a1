Far column bench
================

Design
------

The rows far_cell_mismatch_fast and far_cell_mismatch_lv hold the far cell's differential at sense
enable under mismatch at ss (-40 C), sf (125 C) and ff (1.98 V, 125 C), as mean minus 3 sigma, to
10% of the supply in use, and far_cell_reads_fast and far_cell_reads_lv hold every sample to no
wrong read. The whole macro is too long a run for 25 samples a corner, so the benches far_cell_fast and
far_cell_lv run a slice of it from a power-up start:

=====================================  =================================================================
Part                                   Contents
=====================================  =================================================================
data column                            16 bitcells on bl and blb (rows 0 to 14 in the slice, row 15 placed
                                       by each deck), the edge cells, the column (the extracted
                                       precharge, write driver, sense latch and output latch), 10 fF
                                       on q
replica column                         16 replica cells, rows 0 and 1 on rwla and 2 and 3 on rwlb, the
                                       edge cells, and the extracted timing column on rbl
control and decoder                    control, row_decoder, the eight predecoded address
                                       registers, the ce and we registers and the write clock gate
other 15 columns                       their access gates on wl14 and wl15 (half with drain and source at
                                       0, half at the supply, as beside a cell's low and high nodes), and
                                       their gate loads on sae, preb, wenb and isolate, as single devices
                                       of the same total width
wires                                  the extracted array's capacitance on each wordline and replica
                                       wordline less that of the slice's own drawn cells, the extracted
                                       strip's capacitance on sae, preb, wenb and isolate less that of
                                       the slice's own column and timing column, and the estimated
                                       wires of the top (wlen, done, clkb)
=====================================  =================================================================

The last column holds the checkerboard, so rows 14 and 15 hold complementary bits. After the supply
ramp and two edges with ce low, words 14, 15, 14 and 15 are read (fast mode at vdd and 10 ns, or
low-voltage mode at vlv and 20 ns). obeline/far_cell.py prints dv_far_pct, the smaller of the two
reads of word 15, as the line that should stay high minus the line that should fall when sae
crosses 50%, in percent of the supply. It also prints the number of wrong reads.

A fast-mode sample takes about 13 to 20 s of one core, so 25 samples keep a corner near 5 to 7
minutes. With 25 samples the sigma is known to about 14%, which moves a mean minus 3 sigma of about
13% of the supply by about 1.5 points. A low-voltage sample runs twice as long and its differential
is close to the whole supply with a sigma under 0.5% of it, so 20 samples are enough there.

Result
------

``signoff sim signoff/obeline_bank.toml BENCH --corner CORNER`` on the schematic, with the CPU time
of all samples on one core:

==============  ======  =======  ==================  ======  ===============  ========
Bench           Corner  Samples  Range               Sigma   Mean - 3 sigma   CPU time
==============  ======  =======  ==================  ======  ===============  ========
far_cell_fast   ss      25       18.01 to 31.28%     3.80    13.02%           314 s
far_cell_fast   sf      25       17.94 to 32.57%     3.75    12.39%           396 s
far_cell_lv     ss      25       100.63 to 100.96%   0.108   100.51%          480 s
far_cell_lv     sf      25       97.64 to 98.90%     0.305   97.41%           607 s
==============  ======  =======  ==================  ======  ===============  ========

No sample read a wrong bit. Without mismatch at tt, far_cell_fast gave 25.996% against 29.42% for
pattern_fast at tt, so the slice reads a few points low.

Failures met
------------

The first run ended the transient at the seventh clock edge, so the measurement found six edges and
stopped. The transient now runs half a period past it.

The first slice drove the row decoder's unused address lines from vss and carried only five
registers on clkb. At tt it gave dv_far_pct 19.83% against 26.70% for pattern_fast at tt, because
the wordline rose earlier than in the macro (``signoff sim signoff/obeline_bank.toml far_cell_fast
--corner tt``, schematic, no mismatch). With all eight address registers and the write clock gate on
clkb, as in the macro, it gave 24.19% (with the 0.6/3 um detector, against 26.70% for pattern_fast).

With the detector at 0.6/3 um, the rows were met with little margin against the 12% design target:

==========  ======  ==================  ===========  ===============  ==========
Detector    Corner  Range, 25 samples   Sigma        Mean - 3 sigma   CPU time
==========  ======  ==================  ===========  ===============  ==========
0.6/3 um    ss      15.59 to 28.67%     3.47         11.70%           502 s
0.6/3 um    sf      16.39 to 29.70%     3.45         11.19%           394 s
0.5/2.5 um  ss      18.01 to 31.28%     3.80         13.02%           314 s
==========  ======  ==================  ===========  ===============  ==========

Each line is one ``signoff sim signoff/obeline_bank.toml far_cell_fast --corner CORNER`` run on the
schematic. The detector was reduced to 0.5/2.5 um, which moved pattern_fast at tt from 26.70% to
29.42%.

A copy of pattern_lv at ss was killed by the kernel for lack of memory while the column bench ran
three samples at a time beside it and other macro runs. Beside a macro run the column bench is run
with ``-j 1``.

The slice first carried the schematic array's wire estimates, 5 fF on each wordline and 7 fF on
each bitline, after the array itself had been drawn and simulated from its extraction. The
extraction holds 31.2 fF on each wordline and replica wordline and 5.8 fF on each bitline, so the
slice raised its wordlines early (0.17 ns ahead of the macro in low-voltage mode at ss) and
loaded its bitlines with about 7 fF more than the macro. The model bench showed it. The slice now
takes 29.4 fF on each wordline and 27.8 fF on each replica wordline, the extraction less the
slice's own drawn cells, and no estimate on the bitlines, whose 16 drawn cells already hold more
than the array's 5.8 fF. With these loads ``signoff sim signoff/obeline_bank.toml BENCH --corner
ss,sf`` gave mean minus 3 sigma of 12.87% (ss) and 13.38% (sf) for far_cell_fast with 25 samples,
and 99.69% (ss) and 96.97% (sf) for far_cell_lv with 20 samples. No sample read a wrong bit.

Since the supply current was brought under its limit, the slice follows the macro: the replica
wordlines carry no dummy gates and 4.2 fF of wire each (7.6 fF in the extraction less the two drawn
replica cells), the timing column on rbl gives done, and the other columns' loads on sae, preb,
wenb and isolate are those of the resized column.

Later change: a weak far cell
-----------------------------

far_cell_weak (benches/far_cell_weak.sp) is far_cell_fast with the far cell replaced by a schematic
bitcell whose access devices are 0.35 um long, so that its differential at sae sits nearer the
floor. The row far_cell_weak_reads holds its 25 mismatch samples at ss and ff to no wrong read: the
timing column's done and the restore path must wait for a column that resolves from a small
differential. obeline/far_cell.py reads it as the mode weak, with the fast mode's period.
