Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
a second time by reading the plan against the specification (R17, R18), a third time on the
built macro by reading its netlists and running it on the schematic (R19 to R24), and twice more on
the signed-off macro and on the plan's next steps (R25 to R35, R39 to R41; R36 to R38 belong to the
redundant column, which is not built yet), and once on the drawn core's implants (R42). The
findings are kept here in the project's terms, each with the test or run that covers it. Where that test or run waits for later
work (corners, layout, the model, the controller, the bridge study), the item is on the list in
signoff/pending and the table says so.

A run named ``pattern_fast`` or ``read_fast`` is the bench of that name in the sign-off
configuration; ``tests/...`` is a pytest test.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write followed by a read at ss, -40 C, 1.62 V: the write drivers and precharge release acted
       before the registered we and d had settled, so the read wrote old data into its own word.
     - serious
     - go is raised by a dummy register on the same clock buffer that trails every input register by
       four gate delays. Precharge release, wen and wlen all follow go.
     - pattern_fast and pattern_lv, in which every write is followed by a read of another word that
       holds the complement. Met at all five locked corners on the schematic.
   * - R2
     - The sense latch was precharged with its isolation devices on, so vdd fed the bitlines through
       them, the latch saw half the differential, and writes fought the latch.
     - serious
     - No latch precharge. The latch nodes are restored from the bitlines through the isolation
       devices, which are off while sae is high and for the whole of a write. The output latch listens only while sae is
       high.
     - pattern benches (q checked at every time point of each write), sa_offset with precharge and
       bitline load, idd.
   * - R3
     - The read benches read one word again and again, so q never moved and no access was measured.
     - serious
     - Words 15 and 14 are written with complementary data and read alternately. Only reads that
       follow a read of the complement are measured, on both edges. Every latch starts set.
     - read_fast, read_lv; tests/test_pattern.py (first read not measured, worst access in both
       orders).
   * - R4
     - The replica cell bypassed its pull-down and the replica lines were lightly loaded, so sense
       fired at 7 to 10% of VDD and lower for a weak cell.
     - serious
     - replica_cell is the bitcell with qb tied to vdd, and rbl carries a data bitline's precharge
       and write-driver drains and a column's sense latch (the timing column). rwla and rwlb first
       carried 32 access gates and a data wordline's wire; to bring the supply current under its
       limit they now carry only their cells, and their driver is scaled to that load, its
       pull-up's channel length setting the replica's start (0.4 um: 36.9% at tt and 21.7% at ff in
       pattern_fast, doc/notes/core_replica_wordline_wire.rst).
     - dv_fast, dv_lv, and the far cell's differential under mismatch on the far column bench, the
       project rows far_cell_mismatch_fast and far_cell_mismatch_lv.
   * - R5
     - Writes at sf, 125 C, 1.45 V and nfet stacks at ss, 125 C were never judged, because the plan
       took the slow corner as cold only.
     - serious
     - sf is at 125 C, the access rows run at both temperatures, and the write margin is held at sf.
     - the locked corners and rows, and the crossings outside them, run once with each block's
       shortest bench (doc/notes/crossings.rst).
   * - R6
     - Clock to wlen was budgeted at 0.45 ns while the clock buffer, a flop and a predecoder alone take
       1.25 to 1.45 ns at ss.
     - serious
     - Predecode ahead of the registers and wlen from the dummy register.
     - read_fast and read_lv print the stage delays t_clk_wl_ns and t_wl_sae_ns beside the access
       time.
   * - R7
     - About 30 macro transients, 850 mismatch runs and faults at every corner took 90 to 120
       minutes with the default time step.
     - serious
     - The decks set their maximum step and save only what they measure. The solver runs KLU with
       device bypass. The planted fault aims at a row judged at tt alone.
     - CI's run time; doc/notes/cpu_time.rst records each macro transient and splits two of them
       into netlist, operating point and transient. With the power-up start (R19), the model and
       the controller added, and ngspice's memory on huge pages, the sign-off run of .ci/run on a
       clean clone of commit 8a7f168 took 25 min 56 s on 8 cores. Every read run and every
       pattern_fast run (232 to 236 s) met its budget there. pattern_lv, at 249 to 255 s a run,
       missed its budget of 4 minutes of one core. Since the replica redesign pattern_fast took 243
       to 263 s in the sign-off run of commit 19e3768 and 224 to 238 s in that of commit 19e3768
       (31 min 25 s in all), and pattern_lv 244 to 285 s and 249 to 286 s; pattern_lv stands in
       signoff/pending.
   * - R8
     - With lv ignored every row still passed, and the fixed delays dominated the replica, so halving
       k moved sae by about 0.1 ns.
     - serious
     - lv halves the replica cells (rwlb off). Since the replica redesign (R26) the window is rbl's
       own fall, so halving the cells about doubles it; the delay chain that lv once switched in is
       gone.
     - the project row sense_stretch (ratio of at least 1.6; 1.80 to 1.92 in the sign-off run of
       commit 19e3768). No planted fault ignores lv; the row is the only cover.
   * - R9
     - With taps only in the edge ring, the middle rows of the array lie over 15 um from a tap.
     - serious
     - A tap row between rows 7 and 8 and taps in the edge ring.
     - the drawn array has the tap row, and signoff/core.toml checks its DRC, LVS and extraction;
       make layout prints the farthest transistor's distance from a tap, 4.17 um.
   * - R10
     - The write-margin sweep started unset, so the symmetric cell sat at its metastable point and a
       level measure passed at every sample.
     - serious
     - The sweep starts from a set state, prints it as a figure, and takes the margin at the jump of
       the inner node.
     - the project row wm_start_state on write_margin's start-state figure; tests/test_write_margin.py.
   * - R11
     - A swapped bitline pair still gave the same magnitude, so the differential rows could not fail.
     - serious
     - dv_far_pct is the line that should stay high minus the line that should fall.
     - tests/test_pattern.py::test_swapped_bitlines_turn_the_sign; dv_fast, dv_lv.
   * - R12
     - sae rose and fell within 0.3 ns at ss, shorter than the latch and output latch need.
     - moderate
     - sae is held until done rises: first from every column through the completion block, now
       from the timing column on the replica bitline, seven gates before sae falls
       (doc/notes/timing_column.rst).
     - pattern benches and access rows. Met at all five locked corners on the schematic, ss
       included.
   * - R13
     - write_driver had no vdd and no complement of d.
     - moderate
     - Ports bl blb d and the enable with a local inverter; the enable is now wenb, and each
       bitline's pull-down is gated by the data (doc/notes/supply_current.rst).
     - pattern benches.
   * - R14
     - A wordline-to-bitline bridge disturbs other rows of that bit, and cross-column bridges arise
       with a checkerboard.
     - moderate
     - The bridge study reads the other rows too and lists cross-column bridges as outside a
       one-column study.
     - the bridge study (Resistive-bridge study, ``make study``), which reads rows 0 and 14 besides the
       bridged row 15. A bitline-to-vss and a wordline-to-bitline bridge of 10 kohm or less spoiled
       the reads of 1 in rows 0 and 14 (read destructive and weak read on other rows), and the
       March C- controller caught both at word 0. Cross-column bridges are listed there as outside
       the study.
   * - R15
     - Setup of 0.3 ns and hold of 0.2 ns cannot both hold in low-voltage mode.
     - moderate
     - Low-voltage budgets of 0.7 ns setup and 0.2 ns hold.
     - ``make window`` (the window benches, every pin changing at every edge, at ss and ff): setup
       0.30 ns in fast mode and 0.50 ns in low-voltage mode, hold 0.15 ns and 0.20 ns, all at ss
       and within the budgets, after the input inverter of every register was given a long channel
       (the input hold note of the design notes). The datasheet gives the measured figures; the
       controller's flow keeps 0.3 ns as the hold budget of the macro's inputs, above the measured
       0.20 ns. On commit 8a7f168 the window benches at ss, run on either side of each boundary
       only, gave the same four figures.
   * - R16
     - At minimum size a 3-sigma sense offset is about 12% of 1.45 V and the read margin target needs
       155 mV nominal.
     - moderate
     - Cell and sense latch sized above minimum (latch nfets 2.0 um by 0.3 um, now 1.0 um by 0.3 um
       for the supply current: 3.5% of the supply at ss, 1.45 V, mean plus 3 sigma of 50
       samples).
     - rnm, sa_offset.
   * - R17
     - A read of data that q already holds never raised done when done meant "every output latch
       has switched", so sae stayed high, go never cleared and later accesses were lost. The
       pattern could not show it, because each of its reads changed every bit.
     - serious
     - done is high once an output latch holds, by its own nodes, the value that the resolved sense
       outputs give, also when q already held it. The completion block ANDed the 16 columns' dones
       (doc/notes/done_from_latch_node.rst); done now comes from the timing column, which reads the
       replica bitline on every read (doc/notes/timing_column.rst).
     - The project rows read_completes_fast and read_completes_lv count accesses whose sense enable
       is still high just before the next clock edge. pattern_fast and pattern_lv read unchanged
       data (a second read of word 15) and partly changed data (word 0 written with 0xAA55 and
       read, then word 15). The planted fault done_from_inverse_q.
   * - R18
     - A write could leak into q: wen falls with the wordline, the isolation devices open while the
       written bitline is still near 0 V, and a sense node falls towards the output latch's trip
       point. The pattern could not show it, because q already held the written data.
     - serious
     - The sense outputs are gated by sae, so the output latch cannot move unless sae is high, and
       sae never rises on a write. The isolation devices of all columns share one net that is
       closed from the registered we for the whole write.
     - The project rows write_keeps_q_fast and write_keeps_q_lv count q bits that move at any time
       point of a write. pattern_fast and pattern_lv write the complement of the held q twice.
       Met at all five locked corners on the schematic, ff at 125 C and 1.98 V included.
   * - R19
     - Every macro deck held its start state through a transient operating point, at about 1 s a
       Newton iteration and over 500 iterations cold, so read_fast at tt, -40 C took 6 to 11 minutes
       and the sign-off runs passed CI's time with runs cut at their time-out.
     - serious
     - Every macro bench starts from a power-up: the supply ramps from 0 V, the transient runs with
       uic, both nodes of every storage element are biased 0.15 V against 0 V, and ce is held low for
       two edges. The held start is gone.
     - CI's run time; doc/notes/cpu_time.rst records each macro run's time. The tt figures equal the
       held start's within 0.1%.
   * - R20
     - The replica does not time the read: the far bitline falls the full supply within 0.35 ns of
       the wordline and sae follows about 0.55 ns of fixed gates after the detector, so the far
       cell's differential at sae is 98 to 100% of the supply and a weak cell is protected only by
       gate delay. rbl lacks a data bitline's sense-node load.
     - serious
     - A short path from the detector to sae, the data wordline stopped from the detector's latch,
       rbl loaded like a data bitline, and k and the lv stretch set for about 20% and 35% of the
       supply at tt. Fast mode gave 23.5% in pattern_fast at tt, and 36.9% since the replica
       wordlines were lightened for the supply current (sign-off run of commit 8a7f168). Low-voltage mode stays near the
       full supply, because the sense_stretch row's ratio of 1.6 puts sae after the far bitline's
       fall at 1.45 V; the attempts are in doc/notes/replica_sense_timing.rst. R26 redesigned the
       replica again.
     - dv_fast, dv_lv; the project rows sense_window, far_cell_mismatch_fast and
       far_cell_mismatch_lv (doc/notes/replica_sense_timing.rst, doc/notes/far_cell_column_bench.rst).
   * - R21
     - Supply current 396 uA at tt against 300 uA: full-swing bitlines with their sense nodes,
       register clocks, enable tapers, isolation control and short-circuit current.
     - serious
     - Cuts at each load, measured first by splitting the supply by block and then by device: the
       replica on reads only with light wordlines, a timing column for done, wlen gating the high
       predecoded lines, a write driver gated by the data, a smaller sense latch and drivers sized
       for their loads (doc/notes/supply_current.rst).
     - idd, met: 283.2 uA at tt in the sign-off run of commit 8a7f168 (pattern_fast, schematic
       periphery, extracted array); the split, the screening runs and the design in
       doc/notes/supply_current.rst.
   * - R22
     - Power-up was never shown: the predecoded address registers are not one-hot at power-up, so
       several wordlines can rise, and with the clock running a spurious access can swallow the
       first real one.
     - serious
     - ce must be held low for two rising clock edges after the supply is valid (README, ports), and
       every macro bench follows that rule from its power-up.
     - the project row power_up: the supply ramps over 20 ns with the clock running and no node
       given a start value, ce is low for two more edges, and four words are written and read back.
   * - R23
     - done was built from q at the pin, so sae, restore and go wait on the customer's load.
     - moderate
     - done from the output latch's own nodes (doc/notes/done_from_latch_node.rst), now the timing
       column's latch, which drives no pin (doc/notes/timing_column.rst).
     - The project rows heavy_load_completes and heavy_load_reads on the heavy_load bench, the
       reads of read_fast with 100 fF on every q: no access may keep sense enable high to the next
       edge and no bit may read wrong. The planted fault done_from_inverse_q.
   * - R24
     - ce low is not idle: the address, we and dummy registers clock on every edge and the write
       clock gate opens on the raw we pin.
     - moderate
     - The address and we registers, and the data registers, each take one clock pair from a clock
       gate enabled by ce (and by we for the data bank), so the registers are clocked only when they
       are used (doc/notes/register_bank_clock.rst).
     - the idle supply current idle_ua of the power_up bench (clock running, ce low), printed for
       the datasheet.
   * - R25
     - The replica wordline's long-channel pull-up would race ahead of the data wordline path at ss
       and sf, 1.98 V, 125 C, and leave 7.5 to 12% at sae. Measured on the landed macro: 20.5% and
       27.2%, but with only 75 ps and 62 ps from wordline to sae, a race between two gate paths.
     - refuted as stated, folded into R26
     - The redesign of R26.
     - read_fast at ss and sf, 1.98 V, 125 C in make range (doc/notes/range.rst): 41.8% and 33.1%,
       138 ps and 78 ps from wordline to sae, no wrong bit. The crossings run read_fast at ss and ff
       with the wires scaled.
   * - R26
     - The far cell's differential did not follow the cell: 15.0% (ff, 1.98 V, 125 C) to 85.9% (sf,
       1.62 V, -40 C) over the processes at both ends of supply and temperature, and 7.65% mean - 3
       sigma under mismatch at ff, where no mismatch row ran.
     - serious
     - The replica wordlines come from copies of the row path, every gate from rbl to sae is
       cancelled by a lead of copies of the same gates, the detector is balanced, and rbl carries
       two and a half bitlines more for its four cells (doc/notes/replica_tracking.rst).
     - make range: 31.2 to 59.8% over the 20 points with schematic columns (commit 2939b67), six of
       them over the plan's 45%, and 27.4 to 56.0% with the column strip extracted (commit 3b8c7e5,
       doc/notes/range.rst), three of them over 45% (on the list in signoff/pending).
       far_cell_mismatch_fast now at ss, sf and ff: 21.37%, 25.93% and 22.12% mean - 3 sigma in the
       sign-off run of commit 19e3768 and 19.81%, 25.90% and 20.31% in that of commit c14a193, with
       the strip extracted, and 22.41% and 21.63% at tt and fs in make mismatch (schematic columns).
       The rows read_dv_fast, read_dv_fast_range and read_window_fast (59.8% against 45% with
       schematic columns; 44.76% and met with the strip extracted, in the run of commit c14a193).
   * - R27
     - The corners' res and cap settings reach no wire of this design, so the passive crossings
       repeated the locked ss and ff corners, and the crossings note credited a passive spread that
       was never simulated.
     - minor
     - The crossings note and the datasheet say that res and cap change no wire. make crossings also
       runs read_fast at ss and ff with every estimated wire capacitor, the extracted array's
       wordline, replica wordline and bitline capacitors and, once the column strip was drawn, every
       capacitor of its extraction scaled by 0.85 and 1.15 (tools/crossings/wires.py).
     - make crossings, recorded in doc/notes/crossings.rst on schematic columns; it was not run
       again with the strip's wires scaled (tests/test_wires.py covers the scaling).
   * - R28
     - The plan gave pattern_fast 2 minutes of one core; with the array extracted it takes about 4.
     - minor
     - The plan's budgets with the extracted array: 4 minutes for a pattern bench and 2 for a read
       bench.
     - CI's run times in doc/notes/cpu_time.rst; the low-voltage pattern's overrun stays on the list.
   * - R29
     - Setup was measured at ss, -40 C and ff, 125 C only, and the long input inverters are slowest
       hot.
     - minor
     - make window also runs setup at ss and sf, 125 C, and hold at fs, -40 C, in both modes.
     - The datasheet's setup and hold section: no new point is worse than the published 0.30/0.50 ns
       setup and 0.15/0.20 ns hold (388ff87's circuit).
   * - R30
     - The results tables marked the macro benches, whose array is extracted, as schematic, and the
       cell benches as configured.
     - moderate
     - tools/results_table.py marks each row from its bench's cells: which of the array or its cells
       and the column strip or its cells are extracted, with schematic periphery where the rest is
       a schematic, or schematic, model, RTL or routed layout.
     - tests/test_results_table.py; the tables of the README and the datasheet.
   * - R31
     - The sign-off always ran six simulations at a time, and on a machine with less free memory the
       kernel killed ten runs.
     - moderate
     - The Makefile chooses the number of runs at a time from MemAvailable (3.5 GB a run) and the
       cores, and prints its choice; the README says so.
     - .ci/run's log (the line "signoff runs at a time").
   * - R32
     - The datasheet said that the replica wordline driver was never run under mismatch, but the far
       column benches vary every device of their slice.
     - minor
     - The datasheet's "Not covered" and the note on the replica wordline's wire were corrected.
     - A sample deck of far_cell_fast, read: it sets MC_MM_SWITCH = 1 with the kit's continuous
       models.
   * - R33
     - The timing column's done could end sae before a data column near the floor resolves. Measured
       on the landed macro: no wrong read down to 5.8% at sae.
     - checked, no fault
     - Kept as rows: every mismatch sample of the far column must read right, and a far column bench
       with a weak far cell (access devices 0.35 um long) reads near the floor.
     - far_cell_reads_fast and far_cell_reads_lv (ss, sf, ff), and far_cell_weak_reads (ss, ff), 25
       samples each in fast mode.
   * - R34
     - A nominal band of 15 to 45% admits R26's own case: 15% nominal gave 7.65% at mean - 3 sigma.
     - serious
     - The nominal floor at each corner is 12% plus three measured sigmas, and far_cell_fast runs at
       ff as well as ss and sf.
     - far_cell_mismatch_fast at ss, sf and ff in CI; tt and fs in make mismatch
       (doc/notes/far_cell_mismatch.rst). All five corners keep more than 12%: 21.4% to 25.9%.
   * - R35
     - Adding rbl load together with replica cells leaves rbl's fall unchanged, so the replica's share
       of the window never grows; without a lead the window passes 45%.
     - serious
     - The lead of copies of the gates from rbl to sae, and load added at a fixed cell count.
     - The attempts in doc/notes/replica_tracking.rst: 4, 6, 8 and 12 cells at a bitline's load
       changed the range by a few points (attempts 1, 2, 3, 6), while load at four cells moved it in
       step once the lead covered every gate (attempts 8 to 11).
   * - R39
     - At ss, -40 C, 1.98 V, sae fired with ce low 1 ns after the supply ramp, and q left its start
       value before the first read.
     - moderate
     - The cause was the ce register's start bias: its slave nodes, biased 0.15 V apart, rose
       together with the supply and the keeper set it, so a read ran with ce low. Every register,
       latch and output latch now starts 0.4 V apart (doc/notes/start_state_under_mismatch.rst).
     - read_errors_cold_top (read_fast at ss, -40 C, 1.98 V, no wrong bit); power_up at that point.
   * - R40
     - Under mismatch the output latches, biased 0.15 V through the 2 ns supply ramp, came up by
       their own mismatch, so pattern_fast counted wrong bits before its first read.
     - moderate
     - The start state of R39, which holds under mismatch; every check stays as it was.
     - make montecarlo: pattern_fast at ff and sf, 6 samples each, read every bit right from the
       start on the final replica (commit 33e86d3), with no q move in a write and no overrun
       (doc/notes/start_state_under_mismatch.rst).
   * - R41
     - Setup and hold fail together at ss, -40 C (32 of 64 bits wrong).
     - moderate
     - The datasheet gives each figure with the other near a period.
     - The failing run, recorded in the datasheet's Timing section.
   * - R42
     - psdm enclosed the ends of the p tap strips by 0.065 um against the kit's 0.125 um (psd.5a) in
       the bitcell, replica and edge cells (4 edges each) and at the array's outer rows (40), which
       the sign-off's DRC does not report.
     - moderate
     - The strips' psdm reaches 0.33 um past the row edge. Both drawing scripts measure the implant
       enclosure of every cell they write and stop on a shortfall.
     - ``make layout`` (implant_shortfalls in tools/layout_parts.py) and tests/test_layout.py, whose
       small drawn cases show a short tap end and a diffusion ending on its implant's edge found and a
       butted tap passed.
