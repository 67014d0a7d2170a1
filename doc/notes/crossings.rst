Crossings outside the locked corners
====================================

Design
------

The locked corners pair slow process with cold and fast process with hot, at typical resistors
and capacitors. The specification's ranges also allow the crossings below, which tools/crossings
(``make crossings``) runs with each block's shortest bench, once, outside CI.

==========  =======  ======  ======  ===============  ===========================================
Corner      Process  VDD     Temp    Resistors, caps  Purpose
==========  =======  ======  ======  ===============  ===========================================
ss_hot      ss       1.62 V  125 C   high             nfet stacks at their slowest
ff_cold     ff       1.98 V  -40 C   low              pfet loads strongest against access devices
ff_low      ff       1.62 V  125 C   low              fast and hot at the low-voltage supply
ss_rc_low   ss       1.62 V  -40 C   low              passives fast against slow transistors
ff_rc_high  ff       1.98 V  125 C   high             passives slow against fast transistors
==========  =======  ======  ======  ===============  ===========================================

The low-voltage benches run from vlv, which is 1.45 V at every crossing except ff_cold and
ff_rc_high (1.65 V). The cell benches run at their rows' supplies, rnm, write_margin and sa_offset
at 1.45 V and hold at 1.2 V, at the corner's process and temperature. Every figure is a nominal run,
one sample and no mismatch, so it is compared with the locked limits only as a check that nothing
stops working.

Result
------

The cell benches ran with ``BENCHES="rnm hold write_margin sa_offset" tools/crossings/run.sh`` on
the tree of the commit that gives the bank flip-flop, the sense latch and the isolation driver files
of their own (extracted bitcell, schematic sense amplifier). The read benches ran with
``BENCHES="read_fast read_lv" tools/crossings/run.sh`` on the tree of the commit that adds the
heavy-load bench (schematic periphery, extracted array). The cells and the sense amplifier are the
same in both trees.

==========  ========  ========  ========  ==============
Corner      rnm_mv    hsnm_mv   wm_mv     offset_pct
==========  ========  ========  ========  ==============
ss_hot      342.30    509.97    452.77    0.011
ff_cold     329.73    516.19    510.06    0.084
ff_low      309.21    474.93    500.65    -0.011
ss_rc_low   348.19    522.09    451.81    -0.458
ff_rc_high  309.21    474.93    500.65    -0.011
==========  ========  ========  ========  ==============

The write margin bench's start state was correct at every crossing. ff_low and ff_rc_high give the
same cell figures because the cell benches are DC sweeps of one cell, in which the resistor and
capacitor corners have no effect.

==========  ============  ============  ============  ============  ============  ============
Corner      read_fast     read_fast     read_fast     read_lv       read_lv       read_lv
            t_access_ns   dv_far_pct    errors        t_access_ns   dv_far_pct    errors
==========  ============  ============  ============  ============  ============  ============
ss_hot      2.396         18.71         0             4.184         97.89         0
ff_cold     1.107         29.33         0             2.276         98.06         0
ff_low      1.721         24.47         0             2.804         96.53         0
ss_rc_low   2.457         27.49         0             5.001         98.78         0
ff_rc_high  1.266         22.77         0             2.238         95.97         0
==========  ============  ============  ============  ============  ============  ============

read_fast runs at the corner's VDD and read_lv at its vlv. The slowest read is ss_rc_low in both
modes (2.457 ns against the 4.0 ns limit, 5.001 ns against 10 ns), and the smallest differential at
sense enable is 18.71% of VDD at ss_hot, against the floor of 10%. No block stopped working or
missed a row at any crossing, so no case was added as a row. The ten read runs took 11 min 33 s of
wall time, two at a time.

Again on the lower supply current
---------------------------------

Commit 8a7f168 changed the replica wordlines, the decoder, the column devices and the sense latch
(the note on the supply current), so the read benches and sa_offset were run again at every
crossing with ``BENCHES="read_fast read_lv sa_offset" tools/crossings/run.sh`` on its tree (schematic
periphery, extracted array, nominal runs). rnm, hold and write_margin run the cell alone, which did
not change, and were not run again.

==========  ============  ============  ============  ============  ============  ============
Corner      read_fast     read_fast     read_lv       read_lv       read errors   sa_offset
            access (ns)   dv (%)        access (ns)   dv (%)                      (% of VDD)
==========  ============  ============  ============  ============  ============  ============
ss_hot      2.576         26.98         4.432         98.34         0             -0.004
ff_cold     1.219         27.32         2.470         99.50         0             0.084
ff_low      1.847         34.55         2.986         97.38         0             -0.004
ss_rc_low   2.783         60.09         5.657         100.57        0             -0.392
ff_rc_high  1.366         15.03         2.364         96.97         0             -0.004
==========  ============  ============  ============  ============  ============  ============

The slowest read is again ss_rc_low (2.783 ns against 4.0 ns, 5.657 ns against 10 ns). The smallest
differential at sense enable is now 15.03% of VDD at ff_rc_high in fast mode, against the floor of
10%: the lighter replica wordlines fire earlier against the data wordline when the transistors are
fast and the wires slow. No run failed or missed a row, so no case was added as a row.
