Crossings outside the locked corners
====================================

Design
------

The locked corners pair slow process with cold and fast process with hot. The specification's
ranges also allow the crossings below, which tools/crossings (``make crossings``) runs with each
block's shortest bench, once, outside CI.

==========  =======  ======  ======  ========  ===========================================
Corner      Process  VDD     Temp    res, cap  Purpose
==========  =======  ======  ======  ========  ===========================================
ss_hot      ss       1.62 V  125 C   high      nfet stacks at their slowest
ff_cold     ff       1.98 V  -40 C   low       pfet loads strongest against access devices
ff_low      ff       1.62 V  125 C   low       fast and hot at the low-voltage supply
ss_rc_low   ss       1.62 V  -40 C   low       the locked ss corner
ff_rc_high  ff       1.98 V  125 C   high      the locked ff corner
==========  =======  ======  ======  ========  ===========================================

The low-voltage benches run from vlv, which is 1.45 V at every crossing except ff_cold and
ff_rc_high (1.65 V). The cell benches run at their rows' supplies, rnm, write_margin and sa_offset
at 1.45 V and hold at 1.2 V, at the corner's process and temperature. Every figure is a nominal run,
one sample and no mismatch, so it is compared with the locked limits only as a check that nothing
stops working.

The res and cap settings of a corner select the kit's resistor and capacitor models and the matching
parameters of its high-voltage transistors. No block of the macro uses any of them, so res and cap
change no wire in this design. Every wire load of the schematic periphery is a fixed capacitor in
its schematic, and the wires of the array and the column strip are the fixed capacitors of their
extractions. ss_rc_low is therefore the locked ss corner and ff_rc_high the locked ff corner, and
their figures are those of ss and ff. The spread of the wires was never simulated through these
corners. It is run instead by read_fast_wires, with every wire capacitor scaled (Wires scaled,
below).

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
same cell figures because the cell benches run at their rows' supplies, so the two differ only in
res and cap.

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

read_fast runs at the corner's VDD and read_lv at its vlv. The slowest read is ss_rc_low, which is
the locked ss corner, in both modes (2.457 ns against the 4.0 ns limit, 5.001 ns against 10 ns), and
the smallest differential at sense enable is 18.71% of VDD at ss_hot, against the floor of 10%. No block stopped working or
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

The slowest read is again ss_rc_low (2.783 ns against 4.0 ns, 5.657 ns against 10 ns), the same
figures as the sign-off's access rows at ss. The smallest differential at sense enable is now 15.03%
of VDD at ff_rc_high in fast mode, against the floor of 10%. ff_rc_high is the locked ff corner, so
this is the differential of ff itself, where the lighter replica wordlines fire earlier against the
data wordline. No run failed or missed a row, so no case was added as a row.

Wires scaled
------------

read_fast_wires is read_fast with one more include, build/crossings/wires/wire_caps.sp, which
tools/crossings/wires.py writes in every ``make crossings``, just before these runs, from the
current ``ip/*.sp`` and the extractions of the array and the column strip. The extractions come from
``signoff extract tools/crossings/wires.toml array column_strip``, and tools/crossings/run.sh checks
after the runs that each equals the netlist that the runs simulated. Every wire capacitor gets a
capacitor of (wire_scale - 1) times its value in parallel, on the same two nets under their flat
names (xbank.xctl.go, xbank.xstrip.xcol0_out, xbank.wl15), so that wire_scale scales every wire of
the macro at once. The runs are made at the locked ss and ff corners with
``--at wire_scale=0.85,1,1.15``, and the runs at 1 repeat read_fast.

The scaled capacitors are every capacitor of the periphery's schematics, which are all wire
estimates, every capacitor of the array's extraction with an end on a wordline, a replica wordline
(rwla, rwlb), a bitline or the replica bitline (rbl), and every capacitor of the column strip's
extraction. A coupling capacitor between two such nets is scaled once, and one from such a net to a
cell node or a supply is scaled as well. The array cells' own wiring and every device capacitance
stay as they are. A capacitor of the strip with an end on one of its floating nets (the sense
latch's dummy poly, named like net_11_98_12_165 and used by no device) is no wire of a signal, so it
is left out and only counted. In the table, a capacitor between a wordline and a bitline is counted
with the wordlines.

==========================  ==========  ========
Capacitors                  Count       Sum (fF)
==========================  ==========  ========
array, wordlines            2119        470.680
array, bitlines             1167        136.669
array, replica wordlines    25          12.927
array, replica bitline      20          5.451
column                      128         208.000
row_decoder                 13          62.000
control                     8           36.500
obeline_bank                7           35.000
clock_gate                  4           32.000
timing_column               4           9.000
==========================  ==========  ========

The 0.85 case needs a negative capacitor. ngspice accepts one on a net reached by its hierarchical
name, and tests/test_wires.py runs the generator on a small hierarchy and checks in ngspice that its
capacitors at wire_scale 0.85 give the delays of the same circuit written with every wire at 0.85 of
its value, within 0.1%. The net's total capacitance stays positive, because only part of each wire's
capacitance is taken away. Note that ngspice gives no warning for a node name that does not exist,
so the generator refuses a capacitor whose ends no device of its cell uses. A copy of the ff run's
deck at wire_scale 1, cut to a 2 ps transient that saves every node, listed the same 12592 node
voltages in ngspice with and without the include, and all 743 nets of the generated capacitors among
them, so no capacitor made a net of its own. That listing was made on the circuit before the final
replica and was not repeated for the runs below.

The six runs were made with ``BENCHES=read_fast_wires tools/crossings/run.sh``, which extracts the
array, writes the capacitors and runs ``signoff sim tools/crossings/wires.toml read_fast_wires
--corner ss,ff --at wire_scale=0.85,1,1.15 -j 2 --out build/crossings/read_fast_wires``, at commit
33e86d3 (the final replica; schematic periphery, extracted array, nominal runs). The table above
counts that circuit's capacitors.

======  ==========  ===========  ==========  ===========  ===========  ======
Corner  wire_scale  t_access_ns  dv_far_pct  t_wl_sae_ns  t_clk_wl_ns  errors
======  ==========  ===========  ==========  ===========  ===========  ======
ss      0.85        2.642        40.86       0.1727       1.9114       0
ss      1           2.719        59.76       0.2347       1.9398       0
ss      1.15        2.773        47.71       0.2242       1.9839       0
ff      0.85        1.347        41.28       0.0849       0.9875       0
ff      1           1.382        35.47       0.0799       1.0151       0
ff      1.15        1.411        32.21       0.0777       1.0469       0
======  ==========  ===========  ==========  ===========  ===========  ======

The runs at 1 give the figures of read_fast at the same points in Read range of the fast mode
(2.719 ns and 59.76% at ss, 1.382 ns and 35.47% at ff). The slowest read is 2.773 ns at ss with the
wires 15% heavier, against the 4.0 ns limit. At ff the differential falls as the wires grow, to
32.21% of VDD at 1.15. At ss both scalings give less than the unscaled wires, 40.86% and 47.71%
against 59.76%, so the differential at ss, -40 C, 1.62 V does not follow the wires smoothly; the
largest point of the range is the least settled one. The smallest differential of the six runs is
32.21%, against the floor of 10%. No run failed or read a bit wrong, so no case was added as a
row.
