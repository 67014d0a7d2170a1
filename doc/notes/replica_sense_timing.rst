Sense enable not timed by the replica
=====================================

Design
------

Four replica cells (rwla and rwlb, two each) discharge rbl in fast mode and two (rwla alone) in
low-voltage mode. A single-gate detector on rbl sets the fired latch, which ends the replica
wordlines and, on a read, the data wordline. Sense enable must follow the detector closely, so that
the far cell's differential at sae is set by the cell current and not by gate delay. The design
target at tt is about 20% of VDD in fast mode.

Failure
-------

In pattern_fast at tt (schematic, ``signoff sim signoff/obeline_bank.toml pattern_fast --corner
tt``, the tree before this change) dv_far_pct was 98.10% with a 2.208 ns access. sae rose 0.72 ns
after the wordline, while the far bitline had fallen the whole 1.8 V within 0.35 ns of it.

Cause
-----

rbl crossed the detector within about 30 ps of rwla, and eleven gates then lay between the detector
and sae (the fired latch, the fired_s gates, a nand3, an inverter, the restore nand2 and three taper
stages into about 106 fF). sae followed gate delay, and a weak far cell was protected only by that
delay. rbl also lacked the sense node that a data bitline carries behind its open isolation device,
and its precharge and write driver dummies were narrower than the devices on a data bitline.

Fix
---

The detector (0.5/2.5 um, so that it trips high on the falling rbl) drives one nand3 with the read
condition (go, not we_r and not restore, formed well before the detector trips) and the low-voltage
stretch output swn, and that nand3 drives the 8/16 um sae driver. sae is still held until restore,
which completion sets. The data wordline of a read is ended from the fired latch, and in low-voltage
mode only once the stretch has run out, so the stretch still adds differential. rbl now carries the
precharge pull-up (1.2 um), equalizer drain (0.84 um), write driver stack (2.0 um) and isolation
device (0.84 um) of a data bitline. The isolation device is held on, and the sense node behind it
carries the drains and gates of a sense latch and the gate of a sense output inverter.

With the replica wordlines started from wlen, as the data wordline is, this path was still too slow
for the bitline. In a copy of read_fast that saves the control's inner nodes (tt, word 14 read after
word 15), rbl crossed the detector's trip point 69 ps after the wordline and sae came 0.29 ns after
it, when the bitline had fallen 90% of the supply. The far bitline falls 20% of the supply in about
80 ps at tt, which is less than the two gates of the shortest path from the detector to sae.

The replica wordline gates are therefore enabled by go, two gates ahead of wlen, and the replica's
precharge pull-up is released from the first stage of the precharge taper so that it is off before
rwla rises. The lead covers the detector and the sae driver, and it is made of the same kind of gates,
so it follows them across corners. In the same copy of read_fast the differential at sae was then
40.3% at tt, 44.2% at ss (-40 C, 1.62 V) and 44.0% at sf (125 C, 1.62 V) with a 0.42/2 um detector.
A 0.6/3 um detector and a stronger fired latch and wordline enable gate moved it to 32.3% at tt and
25.3% at fs, and pattern_fast at tt to 26.70%. Under mismatch that left the far cell at 11.70% (ss)
and 11.19% (sf), below the 12% design target (see the far column bench's note), so the detector was
set between the two.

The write extension gained two long-channel stages, because the replica fires about 0.3 ns earlier
in a write, and the low-voltage stretch was cut from four long-channel stages to two. In low-voltage
mode at sf, 125 C, 1.45 V (a copy of read_lv saving the cell nodes) the written cells of word 15
crossed mid-supply 0.09 to 0.17 ns after the wordline rose, and the wordline stayed up for 3.0 ns.

Result
------

Every figure below is from ``signoff sim signoff/obeline_bank.toml BENCH --corner CORNER`` on the
schematic of the final control block, with the CPU time of that run on one core.

==============  ======  ======  ===========  ============  ========  ========
Bench           Corner  errors  t_access_ns  dv_far_pct    idd_ua    CPU time
==============  ======  ======  ===========  ============  ========  ========
pattern_fast    tt      0       1.633        29.42         401.7     281 s
pattern_fast    ss      0       2.361        30.78         344.5     303 s
pattern_fast    sf      0       1.913        24.39         367.5     298 s
pattern_fast    ff      0       1.222        31.15         560.0     305 s
pattern_fast    fs      0       1.944        24.77         352.9     289 s
pattern_lv      tt      0       3.079        99.83                   345 s
pattern_lv      ss      0       4.896        100.62                  318 s
pattern_lv      sf      0       3.376        96.52                   310 s
pattern_lv      ff      0       2.242        95.97                   317 s
pattern_lv      fs      0       3.897        100.54                  351 s
==============  ======  ======  ===========  ============  ========  ========

write_q_moves and sae_overruns were 0 in every pattern run. read_fast runs at 1.62 V and read_lv at
1.45 V, each at -40 C and 125 C:

======  ============  ============  ==========  ============  ============  ==========
Corner  read_fast     read_fast     read_fast   read_lv       read_lv       read_lv
        -40 C         125 C         CPU time    -40 C         125 C         CPU time
======  ============  ============  ==========  ============  ============  ==========
tt      1.911 ns      1.935 ns      220 s       3.892 ns      3.340 ns      263 s
ss      2.388 ns      2.326 ns      200 s       4.871 ns      4.120 ns      204 s
sf      1.986 ns      1.930 ns      187 s       4.308 ns      3.356 ns      200 s
ff      1.574 ns      1.607 ns      236 s       3.137 ns      2.763 ns      252 s
fs      1.914 ns      1.990 ns      195 s       3.714 ns      3.470 ns      216 s
======  ============  ============  ==========  ============  ============  ==========

Before this change read_fast at tt gave 2.619 ns (-40 C) and 2.584 ns (125 C) with sae 0.85 ns after
the wordline. sae now rises 0.08 to 0.14 ns after the wordline in fast mode, and dv_far_pct of
read_fast lies between 20.25% (fs, 125 C) and 48.14% (sf, -40 C). No read was wrong.
stretch at tt gave 0.109 ns from wordline to sae in fast mode and 0.773 ns in low-voltage mode, a
ratio of 7.07 (102 s).

The bitline still falls the whole supply on a read. The wordline falls about 0.3 ns after sae at tt,
through the fired latch, the wordline enable and the row gate, while the cell discharges the far
bitline in about 0.25 ns. The read swing therefore changes little, and idd_ua went from 396.06 to
401.7 uA with the heavier rbl and its sense node, the larger go driver and the longer write
extension. In low-voltage mode the stretch must hold the wordline-to-sae time at 1.6 times that of
fast mode, so sae comes after the bitline has fallen and dv_far_pct stays near 100%. The design
target of 35% for low-voltage mode is not met.

Attempts on the low-voltage stretch
-----------------------------------

Each attempt below is an edit of the stretch in the control block, run with ``signoff sim
signoff/obeline_bank.toml stretch --corner tt`` and ``signoff sim signoff/obeline_bank.toml read_lv
--corner tt`` (periphery schematic, array extracted, read_lv at 1.45 V). The ratio is the stretch
bench's t_wl_sae_ns in low-voltage mode over fast mode; the project row sense_stretch asks for at
least 1.6.

===  ===================================================================  =====  ===============  ===============
No.  Stretch                                                              Ratio  dv_far_pct -40C  dv_far_pct 125C
===  ===================================================================  =====  ===============  ===============
0    two long-channel stages (l = 0.5 um) after fired (the design)        7.63   99               97
1    the same two stages at l = 0.15 um                                   5.38   99.2             97.3
2    swn = nand2(lv, firedb), no delay stage                              3.57   99.2             94.3
3    swn taken out of the sae gate (fast mode's k = 2 replica alone)      1.63   51.96            38.94
4    attempt 2 with a 2/2 um nand2                                        3.16   100.2            87.9
5    swn = nand2(lv, not det), through a 1/2 um inverter                  3.07   101.3            91.1
===  ===================================================================  =====  ===============  ===============

Attempt 3 (read_lv access 2.83 ns against 3.46 ns) is the shortest stretch: with only the halved
replica it gives a ratio of 1.63, just over the row's 1.6, and still leaves 39% to 52% of the
supply at tt. Any gate added after the detector moves sae past the far bitline's fall at 1.45 V.
Since the row asks for a ratio of 1.6 at the same supply and the far bitline falls the supply in
little more than the fast-mode delay, the differential in low-voltage mode cannot come near 35% at
tt while the ratio keeps a margin. The design keeps attempt 0: its access in low-voltage mode
(3.09 ns in pattern_lv at tt) is far inside the 20 ns period at 50 MHz, and the full swing costs
current only in a mode that has no current row. The plan's 35% target for low-voltage mode stays
unmet.

Later change
------------

To bring the supply current under its limit, the replica wordlines lost their copied load and rise
on reads only, their driver was scaled to the light load, the sae driver is 5.5/11 um and rbl now
carries the timing column's sense node and the resized column devices (the notes on the supply
current, the replica wordline's wire and the timing column).

The replica was then redesigned to follow the far cell (the note on the replica that follows the
far cell). The stretch stages after the detector are gone: the lv pin only stops rwlb, so
low-voltage mode discharges the same rbl load with two cells instead of four.
