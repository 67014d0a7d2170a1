Supply current above its limit
==============================

Design
------

idd_ua is the mean supply current of pattern_fast at tt, 1.8 V and 25 C, over whole cycles of
alternating reads and writes at 100 MHz. The specification allows 300 uA and the plan aims at
200 uA.

Failure
-------

The first cut drew 415.05 uA (schematic, ``signoff sim signoff/obeline_bank.toml pattern_fast
--corner tt`` on the tree of the commit that gates done on the output latch). After the three
attempts below and the power-up start it drew 396.06 uA, a figure that the same command gave again
on the tree of the commit that starts every macro bench from a power-up.

Measured split
--------------

The split was measured on a scratch copy of pattern_fast under build/, with the vdd of every block
(and of each group of devices inside the control block, the flip-flops and the column) fed from its
own source. Each source repeats the supply ramp of the bench, so the circuit is the one that
pattern_fast simulates and the sources add up to idd_ua (396.04 uA against 396.06 uA). A 0 V meter
in series with each block's vdd was tried first and slowed the transient more than tenfold, so
separate sources were used. The figures are means over the same alternating cycles as idd_ua, in
uA, schematic, tt.

=======================================================  ===========  =============
Block or group                                           Before       After
=======================================================  ===========  =============
precharge (bitline restore, read and write)              80.9         72.7
control: preb, sae and wen tapers                        62.6         52.8
control: clock buffer, dummy register, go, phase latch   24.2         25.0
control: detector, stretch, write extension, restore     16.2         16.2
control: replica wordlines and replica bitline devices   18.8         18.8
control: wlen                                            12.3         12.3
output latches                                           40.5         34.1
sense amplifiers                                         43.9         23.1
isolation driver                                         (in the      11.3
                                                         columns)
data registers and their clock gate                      40.7         29.2
address, ce and we registers                             33.6         31.8
row decoder                                              7.5          7.5
array, predecoders, write drivers, completion            14.8         15.0
total                                                    396.0        349.9
=======================================================  ===========  =============

The After column is the design of attempt 7 below. The final design differs from it only in the
drivers of the data registers' clock gate and draws 351.48 uA in pattern_fast.

Per cycle the read costs more than the write (402 uA against 301 uA after the cuts). A read
discharges one bitline of every column by nearly the whole supply (dv_far_pct is 97%), and the
sense amplifiers, output latches and completion all switch on it. The bitlines alone draw 83 uA in
read cycles and 63 uA in write cycles.

Cause
-----

Most of the current charges nets that swing the full supply once or twice an access. The largest
share is the bitline swing of the reads, which is set by how late the wordline falls after the
replica fires, and the tapers in the control block that drive preb, sae and wen. Both lie outside
the column and the registers.

Fix
---

The column and the registers were cut as follows.

- The sense latches sit behind one isolation net for all 16 columns, driven once beside them
  (``isolation_driver``). It is high while sae is high and, from the registered we and ce, for the
  whole of a write, so a write never pulls the sense nodes to 0 V. The isolation devices are
  0.64 um, down from 0.84 um.
- The precharge pull-ups are 0.6 um and the equalizer 0.42 um (1.2 um and 0.84 um before). In
  pattern_fast the far bitlines come back to within 20 mV of the supply at most 1.05 ns after
  their lowest point at tt and 1.63 ns at ss, -40 C, 1.62 V, with at least 5.8 ns and 3.6 ns left
  before the next clock edge.
- The address and we registers, and the data registers, each take one clock pair from their own
  clock gate, in place of two inverters in every flip-flop (``dff_bank``). The gates are enabled by
  ce (and the data gate also by we), so the registers are clocked only when they are used.
- The data registers drive the write driver through a minimum output inverter. The qb outputs of
  the address and data registers were never used, so the bank flip-flop has no qb buffer.
- done is taken from the output latch's own nodes. The done gate is 0.84 um pfet and 0.42 um nfet,
  down from 1.26 um and 0.84 um.

wlen still drives the 16 row gates. By the gate and wire loads of the netlists, gating the
predecoded lines with wlen in place of the 18 wlen inputs would save about 5 uA of the 12.3 uA that
the wlen stage draws, while the gated line that toggles on every access would cost about 4 uA. The
data wordline would also come two gate delays after the replica wordlines, which take wlen
straight.

Attempts
--------

Each attempt is one run of pattern_fast at tt (schematic). Attempts 0 to 3 are single
``signoff sim`` runs, attempts 4 to 7 runs of the scratch split copy, where idd_ua is the sum of the
block sources. errors, write_q_moves and sae_overruns stayed 0 in all of them.

===  ===================================================================  =========  ==========
No.  Change                                                               idd_ua     t_access
===  ===================================================================  =========  ==========
0    first cut                                                            415.05     2.1654 ns
1    the lv delay chain entered only while lv is high, the write          406.47     2.1527 ns
     extension chain only on a write (a nand2 in front of each)
2    the 16 data registers clocked through a clock gate that opens on     399.62     2.0989 ns
     writes only; the array netlist typed out again, which loads the
     replica wordlines with 0.55 um gates as in the cell
3    the clock buffer resized for the 11 registers and the gate it now    396.01     2.2080 ns
     drives (first stage 0.42/0.84 um, second 1.5/3 um)
4    shared isolation net closed on sae and on a write; bank clock        361.46     2.1128 ns
     gates with ce; one clock pair per bank; small data register
     outputs; precharge 0.6 and 0.42 um; done from the latch nodes
5    bank clock drivers sized for each bank, address bank 1.0/2.0 um      356.50     2.1705 ns
     with a 6 fF wire
6    gclkn taken from the gate's nand; done gate 0.84/0.42 um;            347.75     2.1576 ns
     isolation devices 0.64 um and their driver 5 um
7    address bank clock drivers 2.0/4.0 um                                349.84     2.1830 ns
8    data bank clock drivers 2.0/4.0 um (``signoff sim``)                 351.48     2.1752 ns
===  ===================================================================  =========  ==========

Attempts 5 and 6 let the address registers switch as late as the dummy register (see the note on
the register bank clock), which attempts 7 and 8 put right at a cost of about 2 uA each.

Attempt 8 gave 351.48 uA, 17% over the limit.

After the replica-timed sense
-----------------------------

The replica-timed sense path (see the note on sense enable and the replica) loads rbl like a data
bitline and enables the replica wordlines from go. pattern_fast at tt then drew 364.10 uA
(``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt``, schematic periphery, extracted
array, the tree of the commit that adds the heavy-load bench), with dv_far_pct at 23.50% and
errors 0.

Attempt 9 ended the read's wordline and closed the isolation devices from saen, the node that
starts sae, one taper stage ahead of sae. It drew 364.77 uA (dv_far_pct 29.22%, t_access_ns
1.657, errors 0, same command on a scratch tree), so it was not kept. The saved waveforms of that
run show why. On the read of word 15 the far bitline was at 1.2 V when sae crossed mid-supply and
reached 0 V about 0.2 ns later, while the wordline fell through mid-supply 0.28 ns after sae. The
cell discharges the 16-cell bitline from the supply to 0 V in about 0.3 ns at tt, faster than the
three gates between saen and the wordline, so no stop taken after the detector shortens the read
swing.

The split below is of the design, measured as before on a scratch copy of the pattern_fast run of
the sign-off on commit 5a336b0, with one supply source a group repeating the bench's ramp, and the
sense amplifier and output latch split by their device groups. The copy stops at 122 ns, after the
cycles that idd_ua averages. The figures are means over those cycles by type, in uA, schematic
periphery, extracted array, tt.

=================================================  ======  ======
Group                                              Read    Write
=================================================  ======  ======
precharge (bitlines and sense nodes)               74.9    59.5
output latch: set and hold nodes                   24.8    0.1
output latch: q driver                             21.1    0.0
output latch: done gate                            21.9    0.1
sense amplifier: latch and foot                    9.1     -0.3
sense amplifier: threshold inverters               8.1     -0.1
sense amplifier: output stage                      23.7    0.0
control: sae driver                                31.2    0.0
control: replica wordlines and replica bitline     28.6    29.0
control: clock buffer, dummy register, go          24.5    25.6
control: preb taper                                19.7    19.4
address, ce and we registers with their gate       30.6    33.3
data registers with their gate                     14.3    45.0
control: wordline enable                           13.3    12.4
control: restore and done path                     14.5    10.5
row decoder                                        12.4    13.0
isolation driver                                   13.3    9.7
completion                                         8.9     0.0
control: detector and stretch                      8.5     8.6
array                                              0.0     16.8
control: wen taper                                 0.4     27.4
control: write extension                           0.7     7.2
write drivers and predecoders                      2.1     7.3
total                                              406.4   324.4
=================================================  ======  ======

A read costs 82 uA more than a write. Per column and read, the q driver takes 26 fC, the done gate
27 fC and the sense output stage 30 fC. The switched capacitance of their netlists (q with its
10 fF load and the driver's drains, rising on half the reads; the done node; one sense output with
the gates that it drives) accounts for about half of each, about 14, 13 and 15 fC. The other half
was not split further. Short-circuit current while the sense outputs, which are restored through
0.42 um pull-ups after sae falls, and the latch nodes pass slowly through mid-supply is a likely
cause, not a measured one. The replica column draws as much as the precharge of six data columns,
because both replica wordlines and rbl swing the whole supply on every access.

A second copy of that run, saving the nodes of column 15 and of the control block, shows the read
of word 15 at 121 ns. sae crossed mid-supply 0.14 ns after the wordline rose, the isolation net
0.11 ns after sae, and the wordline fell 0.37 ns after sae. By the time the isolation devices
closed, the latch had pulled its low sense node to 0 V and, through the open device, the bitline to
about 0.3 V. The cell took the bitline the rest of the way to 0 V before the wordline fell.

Four more attempts were each one ``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt``
on a scratch tree of commit ad0b516 with one change. None was kept, since together they save less
than 7 uA. errors, write_q_moves and sae_overruns stayed 0.

===  ===================================================================  =========  ==========  ==========
No.  Change                                                               idd_ua     t_access    dv_far_pct
===  ===================================================================  =========  ==========  ==========
-    the design                                                           364.10     1.629 ns    23.50
10   the read's wordline stop taken from the detector in place of the     413.51     1.633 ns    24.78
     fired latch (not analysed further)
11   output latch q driver 1.0/0.5 um in place of 2.0/1.0 um              361.92     1.658 ns    23.20
12   sae driver nfet 3 um in place of 8 um                                363.07     1.634 ns    19.98
13   clock buffer 1.0/2.0 um, preb driver 3/6 um and address register     360.65     1.662 ns    20.64
     outputs 0.64/1.28 um in place of 1.5/3, 5/10 and 1.0/2.0 um
===  ===================================================================  =========  ==========  ==========

The limit would need about 65 uA less. The groups above that could give it are the read path of the
column (sense amplifier, output latch and completion, 118 uA in read cycles), a read swing cut by a
wordline stop taken from rbl itself rather than from the detector, and the replica column. Each is a
change to the timing path that must be run again over every corner and under mismatch, and none was
made here. Attempts 11 to 13 show that resizing the drivers for their loads gives a few uA at most.
An upper bound from the split above shows how far the three would have to go. idd_ua is the mean of
the read and write cycles, so each uA saved in the reads alone lowers it by half a uA. With the read
swing cut from the whole supply to the 23% at sae, the precharge of the reads would fall from
74.9 uA to about 20 uA (27 uA off idd_ua); halving the column's read path would take 59 uA from
the reads (30 uA off idd_ua); halving the replica column would take about 14 uA off both. Together
they give about 71 uA against the 65 uA needed, so the limit is met only if all three reach those
figures at once, and none of them can be had by resizing: the read swing needs a wordline that
falls within the two gates of the sae path (attempts 9 and 10 show that the stops after the
detector do not), and the read path needs a completion scheme without a done gate in every column.
That is a new design of the control and column blocks, to be run again at every corner and under
mismatch.

Against the plan's energy budget
--------------------------------

The plan budgets 3.6 pJ a cycle (200 uA at 1.8 V and 100 MHz) and the limit allows 5.4 pJ. The
split above, grouped as the plan groups its budget and averaged over read and write cycles as
idd_ua is, gives (1 uA is 0.018 pJ a cycle):

=====================================================  ==========  ==========  =======
Group                                                  Plan        Split       Split
=====================================================  ==========  ==========  =======
clock and registers (clock buffer, go, every bank)     0.8 pJ      1.56 pJ     86.7 uA
decoder and control (tapers, replica, row decoder)     0.5 pJ      2.40 pJ     133.1 uA
bitlines (precharge and array)                         1.2 pJ      1.36 pJ     75.6 uA
sense amplifiers with the isolation driver             0.3 pJ      0.57 pJ     31.8 uA
outputs (output latches, done gates, completion)       0.5 pJ      0.69 pJ     38.5 uA
=====================================================  ==========  ==========  =======

The bitlines are within 15% of their budget, and the read swing, which the cell sets (above), leaves
them little to give. The control block draws nearly five times its share. Its largest parts are
the global enables, each a net of 35 fF to 100 fF that swings the whole supply once an access
(sae, preb, wen, isolate and wlen with their tapers), and the replica column, whose two wordlines
carry a data wordline's drawn load each and fire on writes as well as reads. Neither was in the
plan's estimate. Cuts that stay within the periphery, such as timing the write's wordline from a
delay chain so that the replica fires on reads only (about 14 uA by the split) or taking sae out of
the sense output stage so that its driver can shrink (about 9 uA), add up to about 30 uA by the
split, half of what the limit needs.

Four more attempts, each one ``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt`` on
a scratch clone of commit 75ef91c (idd_ua 365.64 uA) with the change below, ran those cuts and two
smaller ones. errors, write_q_moves and sae_overruns stayed 0.

===  ===================================================================  =========  ==========  ==========
No.  Change                                                               idd_ua     t_access    dv_far_pct
===  ===================================================================  =========  ==========  ==========
14   one enable device a column below both data devices of the write      363.99     1.631 ns    23.28
     driver, so wen carries 16 gates in place of 32; wen tapers 1.2/2.4
     and 3/6 um
15   the replica wordlines held low on writes (rwla gated by the          350.24     1.637 ns    22.40
     registered we, rwlb by a nor of lv and we); the write's wordline
     ended by a chain of ten long-channel inverters from go in place of
     the replica and six stages
16   precharge pull-ups of the columns and of rbl at 0.42 um              363.41     1.628 ns    20.85
17   attempts 14, 15 and 16 together                                      345.97     1.629 ns    20.21
===  ===================================================================  =========  ==========  ==========

Attempt 15 saves about what the split predicted, and attempts 14 and 16 less than a third of their
estimates, for a cause that was not split further. All four together leave 346 uA, 15% over the limit, so none was kept. Attempt 15 would also give up
the write's tracking of the cell across the corners, and it was run at tt alone.

The long input inverters of the registers (the input hold note) raised idd_ua to 365.64 uA
(``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt`` on a clean clone of the commit
that adds them, schematic periphery, extracted array, errors 0, dv_far_pct 23.39%).

The redesign that meets the limit
---------------------------------

A finer split
~~~~~~~~~~~~~

The split by block could not say which gate of a block drew its share, so a second split fed every
device line of the periphery's blocks from its own supply. A scratch script took the deck and netlist
of the pattern_fast run at tt (schematic periphery, extracted array) and moved the vdd terminal of
each instance line of control, the registers, clock gates, predecoders, row decoder, isolation
driver, completion and the column blocks onto a global node with its own source, which repeats the
bench's supply ramp. The transient stops at 121 ns, after the cycles that idd_ua averages, and each
source's charge is integrated over each of those cycles. The sources added up to 364.51 uA against
the 365.64 uA of the full run (the window differs by the sampling of its ends). The same script
then took each change below as an edit of that netlist, so every figure in the table is of one such
121 ns run on the extracted array, at tt, with the read data checked at the end of each read
cycle (no wrong word in any of them).

The split showed what the loads already suggested: two replica wordlines each as costly as a data
wordline (12.2 uA each), the precharge pull-ups (66 uA), the clock gates and register outputs
(34 uA), the done gates of the columns (10.9 uA) and a set of drivers sized for loads that the
columns no longer present.

Screening runs
~~~~~~~~~~~~~~

Each row is one 121 ns run of the split netlist at tt, its idd over the same cycles as idd_ua. The
first group changes one thing on the design of commit 2b0ee46 (364.51 uA in the same script); the
second adds changes together.

===  =====================================================================  =========  ===============
No.  Change                                                                 idd (uA)   Kept
===  =====================================================================  =========  ===============
18   replica wordlines held low on writes, the write pulse from a chain of  348.87     yes
     nine long-channel stages after go (attempt 15 again)
19   replica wordlines without the copied load of a data wordline (28       350.23     yes, with 20
     dummy access gates and a wire run of about 100 um each)
20   19 with a replica wordline driver of 0.42 um nfet and 0.42 um pfet     340.10     yes, retuned
     (with 18)
21   precharge pull-ups of 0.42 um, the preb taper scaled to the load       359.68     yes
22   done gate pull-ups of 0.42 um                                          360.27     yes
23   write driver gated by the data: nor(wenb, d) into one 1 um pull-down   355.75     yes
     a bitline, one shared enable pull-up a column
24   sae driver 5.5/11 um, latch foot 1.0 um, sense output stacks 0.64 um   359.29     yes
25   clock buffer 1.0/2.0 um and q driver 1.0/0.5 um                        361.72     q driver only
26   slave pass gates 0.42 um and input inverter pfets 0.42 um in the       363.49     no: moves the
     register banks                                                                    input window
27   go driver 1.4/2.8 um, output latch's hold nand 0.84 um                 363.33     yes
28   sense latch pair 1.0/0.3 um nfets and 0.5/0.3 um pfets, with the       357.72     yes
     replica's sense-node load to match
29   isolation driver 3.0/1.0 um with its select gates scaled               362.73     yes
30   address clock gate 1.0/2.0 um and address register outputs             362.57     no: address
     0.64/1.28 um                                                                      lines late
31   write clock gate 1.5/3 um (on 18 to 29)                                -3.05      no: moves the
                                                                                       input window
32   isolation devices 0.5 um (on 18 to 29)                                 -1.65      yes
33   output latch set side 0.64 um (on 18 to 29)                            -1.07      yes
34   address register outputs 0.64/1.28 um (on 18 to 29)                    -4.10      no: wordline
                                                                                       74 ps late
35   precharge equalizer removed (in 36)                                    -          yes
36   18 to 24, 25 (q driver), 27 to 29, 32, 33, 35                          298.04     yes
37   36 with wlen gating the four high predecoded lines and 2-input row     291.86     yes
     gates
38   36 with done taken from one column in place of all 16                  288.58     as a timing
                                                                                       column
===  =====================================================================  =========  ===============

Attempts 26, 30, 31 and 34 were left out. 26 and 31 change the registers or their clock, which
would move the input setup and hold that the window benches measured. 30 and 34 slow the address
lines or we_r, so that the data wordline rose 74 ps later against the replica, which still starts
from go; in attempt 30 one read of the screening run saw its differential fall to a third.

The design
~~~~~~~~~~

- The replica wordlines rise on reads only. A write's wordline is ended by a chain of nine
  long-channel stages after go.
- Each replica wordline carries its two replica cells and a short feed in the drawn array, in place
  of the 28 dummy access gates and the 100 um run beside an edge row that copied a data wordline's
  load. Its driver in the control block is scaled to that load: the row gate's nand with a 0.42 um
  nfet and a 0.84 um pfet whose channel length sets the replica cells' start (the note on the replica
  wordline's wire).
- wlen enables the four lines of the high predecoded pair (a nand2 and an inverter each), and each
  row gate is a nand2 of a low line and an enabled line. wlen drives four gates in place of 18, and
  only the selected enabled line moves.
- The write driver gates each bitline's pull-down by the data: nor(wenb, d) and nor(wenb, db) drive
  one 1 um device each. The enable net carries a shared 0.84 um pull-up and two minimum pull-downs
  a column in place of two 2 um stack devices.
- The sense latch pair is 1.0/0.3 um (nfets) and 0.5/0.3 um (pfets). Its sense node rides on the
  bitline during a read, so a smaller pair takes less charge from the bitline each read. The sense
  offset at ss, 1.45 V stays at 3.5% of the supply (mean plus 3 sigma, 50 samples) against the 10%
  limit.
- done is taken from a timing column (the note on the timing column) in place of a done gate in
  every column and the completion tree.
- Precharge pull-ups, preb, sae, go, isolation and output-latch drivers are sized for their loads
  (the sizes beside each device).

Result
~~~~~~

``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt`` on a scratch tree whose circuit is
that of the commit that brings the current under the limit (it differs only in comments; schematic
periphery, extracted array) gave idd_ua 283.24 uA, errors 0, dv_far_pct 36.94% and
t_access_ns 1.781. The sign-off figures are in the results table of the README.

With the column strip extracted
-------------------------------

Failure
~~~~~~~

Once the column strip was drawn and the macro simulated from its extraction, idd_ua rose above the
limit again. ``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt`` on the circuit of
commit 4fcf820 (extracted array and column strip, schematic periphery) gave 312.19 uA, with errors 0
and dv_far_pct 40.14%, and ``signoff run signoff/obeline_bank.toml`` on commit 5cbd78b, whose circuit
is the same, gave the same figure, against 296.8 uA in the sign-off run of commit 19e3768, where the columns
carried estimated wires (13 fF a column and 6 fF on each enable at the top).

Cause
~~~~~

The strip's extraction holds 514 fF of wiring, against about 230 fF of estimates that it replaces.
A copy of the same run with every capacitor of the strip's extraction removed drew 276.91 uA, so
the strip's wires cost 35.3 uA in all, about 15 uA more than the estimates did. Each run below is
one ngspice run of a scratch copy of that run's deck and netlist, stopped at 125 ns, after the
alternating cycles that idd_ua averages (40 to 120 ns), with the mean current over those cycles.

A split of the supply by source, one source for each instance of the macro and of the control
block and one for each group of the strip's pfets by gate, gave 105.2 uA for the strip, of which
the precharge pull-ups draw 61.7 uA, the q drivers 8.7 uA, the output latches' nand gates 9.4 uA
and the write drivers' shared pull-ups 7.5 uA. The enables' drivers in the control block and the
isolation driver draw 36.2 uA (sae 10.2, isolate 9.7, preb 9.4, wenb 6.9).

The wires that cost most are those that swing on every access. The figures below are each net's
extracted capacitance times its total rise over the cycles, at the supply, times 16 for a column's
net, from a copy that saved the nets of column 15 and the rails. They count a coupling capacitance
on both of its nets, so they add up to more than the 35.3 uA.

=================================  ============  ==================  ============
Net                                Wiring (fF)   Rise a cycle (V)    Estimate
=================================  ============  ==================  ============
preb                               25.1          1.95                8.8 uA
isolate                            23.1          1.87                7.8 uA
sae                                32.8          0.96                5.6 uA
wenb                               30.8          1.01                5.6 uA
bl and blb (16 columns)            1.4 each      1.20                9.7 uA
sense and senseb (16 columns)      2.3 each      0.63                8.2 uA
d (16 columns)                     2.4           0.52                3.6 uA
out and outb (16 columns)          1.7 each      0.57                5.5 uA
set and hold (16 columns)          1.5, 1.7      0.52                4.9 uA
=================================  ============  ==================  ============

The read's bitline swing is the largest share that the circuit sets. In the read of word 15 the
far bitline was at 1.3 V when sae crossed mid-supply and at 0.1 V 0.2 ns later, while the wordline
fell 0.35 ns after sae. The sense latch pulls the low bitline through the isolation device until the
isolation net is high, and the cell, with its wordline fully up, takes the rest. The wordline's stop
runs through nine gates after the detector (the fired latch, the wordline enable gate and its
driver, the row enable and the row gate), so no stop taken after the detector ends the read before
the bitline is down.

Attempts
~~~~~~~~

===  ======================================================================  =========
No.  Change                                                                  idd_ua
===  ======================================================================  =========
-    the design (circuit of commit 4fcf820)                                  312.19
39   the isolation net driven from saen, the node ahead of the sae driver,   312.50
     by a nand2 of saen and nand2(we_r, ce_r) (3.0 um pull-up), so that it
     rises with sae in place of two gates after it
40   q driver 0.64/0.42 um in place of 1.0/0.5 um                            311.66
41   the strip's bitline tracks 150 nm and its enable rails 260 nm wide, in  see below
     place of 230 nm and 280 nm
===  ======================================================================  =========

In attempt 39 the isolation net rose with sae, and the far bitline still fell from 1.15 V to 0.1 V in
the 0.15 ns after sae crossed mid-supply: the isolation net's 23 fF of wiring and 34 gates slow its
rise, and the cell finishes the swing. Attempt 41 was drawn and extracted (``signoff extract`` on a
copy of the tree); the strip's wiring fell from 513.7 fF to 510.3 fF, and by the figures above that
is less than 1 uA, so it was not simulated. The drawing also broke the met1 enclosure of the
bitline contacts, which the tracks themselves enclose. None of the three was kept.

idd stays open on the list of open items with its best figure, 312.19 uA in the design as drawn. The
current is set by nets that swing the whole supply on every access (the enables, the bitlines of a
read, the sense nodes), whose wiring the drawing now gives. Meeting the limit needs a change of the
read path, such as a wordline stop within two gates of sae or a bitline swing limited by the
precharge, and a new run over every corner and under mismatch.
