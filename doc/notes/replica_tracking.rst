Replica that follows the far cell
=================================

Design
------

sae must rise when the far cell has built a fixed share of the supply on its bitline, whatever the
process, supply and temperature. The replica does this when three things hold:

- the replica wordlines rise like a data wordline, through gates of the row path's own kinds at
  their own fan-outs;
- rbl is discharged by cells of the array's own kind, so its fall follows the cell current;
- every gate between rbl and sae is cancelled by a lead of copies of the same gates, so that the
  window between the data wordline and sae is rbl's own fall to the detector.

rbl then falls in C_rbl x dV_det / (n x I_cell), and the far cell builds dV_det x C_rbl / (n x C_bl)
in that time. The window is set by the ratio of rbl's load to its cell count, not by either alone.

The control block (ip/control.sp) is built that way:

==============================  ==================================================================
Part                            Circuit
==============================  ==================================================================
replica wordline path           from toggled: a copy of the wordline enable gate (nand3 with a read
                                enable and firedb) and its driver, one row_enable stage, and the row
                                gate with a quarter of its driver and a quarter of a data wordline's
                                load (ctl_rwl_gate); every node carries its row-path node's load
data wordline path              from go, unchanged: wordline enable, row_enable, row gate
lead                            toggled to go: go's nand2, then copies of the detector, the sense
                                enable gate and its driver, each switching the same way as its
                                original
replica cells                   two on rwla (rows 0 and 1), two on rwlb (rows 2 and 3); rwlb rises
                                in fast mode only
rbl load                        the replica column, the timing column's sense node, a 1.5 um
                                precharge pull-up, and two and a half bitlines more (the drains of
                                40 access devices and their wire)
detector                        a balanced inverter (1.0/2.8 um), so that it trips near half the
                                supply at every corner
==============================  ==================================================================

The lv pin only stops rwlb, so low-voltage mode discharges rbl at half the rate and doubles the
replica's share of the window. The two long-channel stretch stages that followed the detector in
low-voltage mode were removed.

Failure
-------

In the landed macro (commit 388ff87) the replica wordlines started from go, ahead of the data
wordline, and rose through a pfet 0.4 um long, so the window was a race between that pfet's ramp and
the decoder's nfet stacks. read_fast (``signoff sim signoff/obeline_bank.toml read_fast --corner C
--at vdd=V --at temp=T``, schematic periphery, extracted array) gave these differentials at sae in
percent of the supply, with the wordline-to-sae time in ps:

=======  ==============  ==============  ==============  ==============
Process  -40 C, 1.62 V   -40 C, 1.98 V   125 C, 1.62 V   125 C, 1.98 V
=======  ==============  ==============  ==============  ==============
tt       64.5 (208)      24.7 (64)       32.8 (133)      21.7 (64)
ss       60.1 (245)      21.7 (69)       27.0 (142)      20.5 (75)
ff       69.2 (180)      27.3 (54)       34.6 (111)      15.0 (33)
sf       85.9 (238)      43.6 (85)       38.9 (125)      27.2 (62)
fs       45.4 (186)      22.3 (69)       23.7 (128)      17.3 (66)
=======  ==============  ==============  ==============  ==============

Under mismatch at ff the far column bench gave 11.5 to 22.9% over 25 samples, a sigma of 3.41 and a
mean - 3 sigma of 7.65%.

Cause
-----

The window followed the pfet's channel length and the supply, not the cell. rbl fell within tens of
ps of the replica wordline, so the replica's own share of the window was small against the gate
delays around it.

Attempts
--------

Each row is a sweep of the far column slice (benches/far_cell_column.sp) at the 20 points of the
table above, through a scratch copy of the slice that saves the control block's inner nodes, run
with ``signoff sim`` on a scratch configuration of the locked corners (schematic periphery, extracted
cells). The slice reads a few points lower than the macro. The range is the smallest and largest
nominal differential of the 20 points.

===  ========================================================================  =============
No.  Replica                                                                   Range (%)
===  ========================================================================  =============
1    copies of the row path from go_early; lead of detector, sense enable      29.4 to 62.3
     gate and driver copies less one inverter; quarter row gate; 4 cells
2    as 1 with 8 cells (4 on each replica wordline)                            25.1 to 58.5
3    as 1 with the full row gate and a data wordline's load, 4 cells           31.0 to 58.1
     the same with 6 and 8 cells                                               27.7 to 58.8,
                                                                               24.0 to 52.9
4    as 1 with half the row gate and half the load, 8 cells                    25.3 to 54.7
5    as 3 with 8 cells and a detector of 1.0/2.5 or 0.75/2.5 um                24.3 to 52.4,
                                                                               23.3 to 56.1
6    as 4 with 12 cells                                                        23.0 to 54.6
7    replica path from toggled, so that the lead gains go's nand2; 8 cells     0.5 to 10.2
8    as 7 with 4 cells and rbl loaded with 2, 3 and 4 more bitlines            18.2 to 45.7,
                                                                               28.6 to 55.9,
                                                                               33.1 to 68.3
9    as 8 with the balanced detector and half the row gate; 0, 1 and 2         3.5 to 15.0,
     more bitlines                                                             8.8 to 24.5,
                                                                               14.8 to 38.7
10   as 9 with the quarter row gate; 2 and 3 more bitlines                     13.4 to 35.8,
                                                                               20.2 to 44.9
11   as 10 with 2.5 more bitlines                                              16.2 to 41.9
===  ========================================================================  =============

Attempts 1 to 6 left the detector's own delay on rbl's fall in the window, about 40 to 90 ps of it,
and rbl already fell within the replica wordline's rise, so more cells changed little. The
whole macro at attempt 4 (commit 13eeaaa) gave 25.3 to 54.7% in make range, with the largest
differentials at -40 C. Attempt 7 showed that go's nand2 covers the detector's extra delay: with the
gates cancelled, the window shrank to the mismatch of the two paths. The rbl load then sets the
window (attempts 8 to 11). With the balanced detector the same load gave a shorter window
(attempts 8 and 9 at two bitlines). The design takes two and a half bitlines with the quarter row
gate.

The whole macro at attempt 11 (commit fb81466, make range) gave 20.2 to 46.5%, the largest at sf,
-40 C. A copy of read_fast that saves the control block's nodes showed the replica path 43 ps slower
than the row path there, against 5 ps at 125 C: toggled, from a minimum nand2, rose more slowly than
go, and the replica enable's dummy load was weighted to pfet gates where wlen's is split evenly. With toggled's
nand at twice the minimum and the dummy load split like wlen's, the same points gave 29.2% (sf,
-40 C, 1.62 V) and 23.0% (sf, 125 C, 1.98 V) against 46.5% and 20.2%.

Under mismatch at ss the far column bench then gave 13.8 to 51.8% over 25 samples, a sigma of 9.9
and a mean - 3 sigma of 3.2%, under the 10% floor. The same bench with the control block's nodes
saved put the spread in the lead and the replica path: over 8 samples the lead's four stages varied
by 6 to 14 ps each (sigma) and the replica path's by 4 to 9 ps, where the data row path varied by
7 ps.
Twice the width in go's nand2, the lead's first two stages and the replica enable driver brought the
ss sigma to 6.9 (14.9% mean - 3 sigma over 25 samples), but shortened the lead, so the window grew
by about 20 ps at ss and read_fast at ss, -40 C, 1.62 V gave 62.1%.

With two bitlines of load in place of two and a half (and the phase latch's fix of the note on the
first access lost), make range gave 24.0 to 45.6%, over 45% only at sf, -40 C, 1.98 V, but the far
column bench at ss gave 15.7 to 53.2%, a sigma of 9.14 and 6.3% mean - 3 sigma, under the floor. The
same 25 samples with a maximum time step of 20 ps in place of 100 ps gave a sigma of 8.54, so the
spread is the circuit's and not the step's. The design keeps two and a half bitlines, which holds
the floor under mismatch at ss, sf and ff, and leaves the 45% bound missed at the points below.

Result
------

The design is attempt 11 with the wider lead and replica enable gates and the sharper toggled
(commit 2939b67). On the whole macro, make range (doc/notes/range.rst, schematic periphery,
extracted array) gives 31.2 to 59.8% over the 20 points, against 15.0 to 85.9% before, with 60 to
235 ps from wordline to sae, and every point read correctly. The spread between -40 C and 125 C at
one process and supply is now at most 17 points (sf, 1.98 V), against up to 47 before. Six points lie over the
plan's 45%: ss at -40 C and 1.62 V (59.8%) and at 125 C and 1.62 V (48.0%), sf at -40 C and 1.98 V
(50.1%), tt at 1.98 V at both temperatures (45.8% and 45.1%) and fs at -40 C and 1.62 V (45.1%).
The project row read_window_fast holds the largest of them, at the ss corner's own supply and
temperature, to 45%, and is on the list in signoff/pending with the plan's aim.

With the same gates and the lead's first stage loaded to its old fan-out again (twice its dummy
gates, and a dummy gate load on its second stage), read_fast gave 35.8% at ss, -40 C, 1.62 V and
35.3% at sf, -40 C, 1.98 V, but the far column bench at ss under mismatch gave 10.0 to 40.7%, a
sigma of 6.6 and a mean - 3 sigma under zero. The lead's wider, lighter gates are what keep the
mismatch floor.

pattern_fast at tt (``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt``, commit
2939b67) drew 296.8 uA against the 300 uA limit, against 283.2 uA before the redesign, and gave
42.1% at sense enable (sense_window, at most 50% at tt). Under mismatch the far column bench keeps
21.37%, 25.93% and 22.12% as mean - 3 sigma at ss, sf and ff (the sign-off run of .ci/run on a
clean clone of commit 19e3768) and 22.41% and 21.63% at tt and fs (``make mismatch``,
doc/notes/far_cell_mismatch.rst), against 7.65% at ff before, so the plan's 12% holds at every
locked corner.

The column slice reads lower than the macro, most at ss: 24.5% at ss, -40 C, 1.62 V against 35.8%
in read_fast for the circuit with the heavier lead. Its lumped wordline load once held all 30 other
access gates with their drains at 0, in strong inversion as the wordline rose; half of them stand
beside a node and a bitline at the supply and stay off, and with that split the slice rose from
21.4% to 24.5%. The rest of the difference was not found. The mismatch rows run on the slice, so
they judge a smaller differential than the macro's.

Every figure of this note was taken with the benches' maximum time step of 100 ps. The model bench's
copy of the slice's tt deck with a 10 ps step gave 28.07% against 23.65%, so the step moves the
differential by a few points; the sign-off's benches all use 100 ps.

With the column strip extracted
-------------------------------

Once the column strip was drawn and extracted, make range on commit 3b8c7e5 (doc/notes/range.rst)
gave 27.36 to 56.02% over the 20 points, against 31.15 to 59.76% with schematic columns. Three
points remain over 45%: sf, -40 C, 1.98 V (56.02%), ss, -40 C, 1.98 V (51.35%) and tt, -40 C,
1.62 V (47.06%). The locked point of read_window_fast, ss, -40 C, 1.62 V, gives 44.76% and meets
its 45%. The sense latches' drawn wiring loads the bitlines and sense nodes, which was not in the
schematic columns; the replica was not changed.
