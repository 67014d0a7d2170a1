Starting the macro benches
==========================

Design
------

Every macro bench starts as the chip does, from a power-up. The supply source ramps from 0 V to its
value over 2 ns, the transient runs with ``uic``, and every node starts at 0 V, which is a consistent
state with the supply at 0 V. Each storage element gets a bias of 0.15 V on the node that must end
high and 0 V on its partner, so that it resolves in the set direction as the supply rises: every
bitcell and edge cell, every output latch, the slave of every register (the dummy register
included), the phase latch and the write clock gate's latch. ce is held low for the first two rising
clock edges, as the ports table of the README requires, and the accesses start at the third. The
``.ic`` lines and the ramp are written by obeline/stimulus.py from the access lists in
obeline/sequence.py. The decks keep their maximum step at 100 ps in fast mode and 200 ps in
low-voltage mode, through the ramp as well, and save only what they measure.

The power_up bench is the exception. It biases nothing, ramps the supply over 20 ns with the clock
running, holds ce low for two more edges, and then writes four words and reads them back. Its row
shows that the macro comes up by the rule above without any help from the bench.

Failure
-------

The macro benches first held their start state through a transient operating point. On this circuit
one Newton iteration of such an operating point costs about 1 s, against about 11 ms for one
iteration of the transient, and a cold one needs over 500 iterations. read_fast at tt, -40 C,
1.62 V spent 566 s of one core there (``rusage all`` on a copy of the deck), and the sign-off run of
.ci/run on a clean clone took 9414 s of wall time and failed on runs cut at their time-out.
``.nodeset``, the Sparse solver, ``bypass=0``, ``noopiter``, ``rshunt`` and fewer held nodes were
each tried on a short copy of the cold read deck and none left gmin stepping sooner. A plain ``uic``
start with the supply already up began with the register outputs, the phase comparison and the
bitlines at the wrong level, and pattern_fast at ss and fs read their first two words wrong.

Cause and fix
-------------

The cost lies in holding nodes through the operating point, not in the circuit, so the fix is to
need no operating point at all. With the supply ramping from 0 V every node is consistent at the
start, and the small biases choose each latch's side. Biasing both nodes of every register matters:
with only one node of each register set, pattern_fast at ss, -40 C came up with a spurious access
before the first clock edge that wrote into the array. Holding ce low for two edges clears go, fired
and restore before the first access.

Result
------

Each figure is the wall time of ``signoff sim signoff/obeline_bank.toml BENCH --corner tt`` on the
schematic, with three to six other single-thread runs on the machine, from netlist to the bench's
last figure. Two runs of read_fast and read_lv (the -40 C and 125 C points) go side by side.

=============  =========  ==============================  =================  ============
Bench          Simulated  Figures at tt                   Power-up start     Held start
=============  =========  ==============================  =================  ============
pattern_fast   310 ns     errors 0, 2.208 ns, 396.06 uA   4 min 38 s         7 min 10 s
pattern_lv     620 ns     errors 0, 4.044 ns              5 min 14 s         7.3 min
read_fast      90 ns      2.619 ns (-40 C), 2.584 (125)   1 min 54 s (two)   6 to 11 min
read_lv        180 ns     5.228 ns (-40 C), 4.453 (125)   2 min 31 s (two)   5.1 min
stretch        2 x 60 ns  ratio 2.065                     1 min 48 s         3.2 min
power_up       180 ns     errors 0, idle 31.19 uA         2 min 45 s
=============  =========  ==============================  =================  ============

The figures equal those of the held start within 0.1% (read_fast 2.6193 ns at -40 C in both). The
plan's budgets of 2 minutes for pattern_fast and 4 for pattern_lv are still missed, and are listed in
signoff/pending. About 40 s of each run is the expansion of the netlist, which signoff runs with
``ngbehavior=hsa``.

Sign-off run with the drawn array
---------------------------------

``.ci/run`` on a clean clone of commit 5a336b0, with an empty HOME, took 34 min 6 s of wall time on
8 cores and 172 min 43 s of user CPU time, with six runs at a time (``make test``, ``JOBS`` 6). The
same on commit 0bc7bd2, which changed only the bench time-outs and the documents, took 29 min 20 s
and 148 min 31 s and gave the same figures. Each ended SIGNOFF PASS for the core and SIGNOFF OPEN
for the macro, with only rows on the pending list failing. Every macro bench ran on the extracted
array. The figures below are the wall time of each run in those sign-offs, from its command file to
its last output, netlist expansion included. With six single-thread runs on 8 cores each run had a
core of its own, so the wall time stands for the CPU time of one core, slowed by the shared memory.

=============  =========================  =============  =============  ========
Bench          Runs                       5a336b0        0bc7bd2        Budget
=============  =========================  =============  =============  ========
pattern_fast   5 corners                  364 to 412 s   309 to 340 s   4 min
pattern_lv     5 corners                  354 to 440 s   337 to 361 s   4 min
read_fast      5 corners, -40 and 125 C   92 to 116 s    85 to 108 s    2 min
read_lv        5 corners, -40 and 125 C   103 to 124 s   86 to 100 s    2 min
stretch        5 corners, both modes      113 to 128 s   95 to 103 s
power_up       5 corners                  169 to 191 s   146 to 163 s
mode_switch    ss and ff                  199 to 214 s   159 to 174 s
heavy_load     tt                         105 s          91 s
far_cell_fast  ss and sf, 25 samples      11 to 19 s     9 to 13 s
far_cell_lv    ss and sf, 20 samples      15 to 23 s     13 to 20 s
=============  =========================  =============  =============  ========

Both runs met the budget of 40 minutes, and the second also the specification's aim of 30.
pattern_fast and pattern_lv still miss 4 minutes by 29 to 83%. One read run (read_lv at tt, -40 C)
took 124 s in the first run, over the budget of 2 minutes, and every read run stayed within it in
the second. Netlist expansion took about 40 s a run when it was last measured (above). After the
first run the time-outs of the bench entries were set from its times: 12 minutes for the pattern
benches, 8 for mode_switch and power_up, 5 for the read, stretch and heavy-load benches, 3 for the
far column benches and 2 for the cell benches (under 3 s a run). The second run used them.

Sign-off run with the model and the controller
----------------------------------------------

Failure
~~~~~~~

``.ci/run`` on a clean clone of commit 3d927fd, which adds the model bench, the controller's bench
and flow and the window benches (not in CI), took 48 min 28 s of wall time on 8 cores, over the
budget of 40 minutes. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the macro with only
idd failing, as on the pending list. The sign-off of the macro's rows took 2613 s and its faults
262 s. The wall time of each run in it:

=============  =========================  =============  ==================
Bench          Runs                       Each run       Sum of the runs
=============  =========================  =============  ==================
pattern_fast   5 corners                  478 to 543 s   43.0 min
pattern_lv     5 corners                  496 to 575 s   44.2 min
read_fast      5 corners, -40 and 125 C   128 to 162 s   24.7 min
read_lv        5 corners, -40 and 125 C   119 to 178 s   24.6 min
model          5 corners                  359 to 393 s   31.2 min
power_up       5 corners                  214 to 236 s   18.7 min
stretch        5 corners, both modes      132 to 209 s   12.7 min
mode_switch    ss and ff                  215 to 243 s   7.6 min
heavy_load     tt                         135 s          2.3 min
far_cell_fast  ss and sf, 25 samples      14 to 22 s     13.9 min
far_cell_lv    ss and sf, 20 samples      22 to 26 s     16.0 min
bist_flow      once                       166 s          2.8 min
cell benches   rnm, write_margin,         1 to 4 s       16.9 min
               sa_offset, hold
=============  =========================  =============  ==================

The runs add up to 258 minutes, which six at a time need 43 minutes. Every macro run took about
half as long again as in the sign-off of commit 0bc7bd2 on an earlier machine, although the decks
of the pattern and read benches had not changed since.

Cause
~~~~~

Several macro runs at a time slow each other far more than their count explains. Copies of the
read_fast deck of that sign-off (tt, -40 C, 1.62 V), run with ngspice and the sign-off's start
file, took 93.0 s alone (``rusage all``: 13.5 s expanding the netlist, 78.2 s of transient, 6124
iterations for 1148 accepted points) and 186.5 s each with four at once (47.7 s and 136.8 s). Each
macro run holds 3.1 GB (the far column slice 0.8 GB), since the kit's models are copied into every
device, and each iteration reads the models of every device. The likely cause, which attempt 10
below supports but no counter measured, is that with pages of 4 kB such runs miss the address
translation caches on most of those reads, and that their page walks share the memory.

Attempts
~~~~~~~~

Each attempt is one copy of a deck of that sign-off run with one change, four at a time on an
otherwise idle machine, with the figures of ``python3 -m obeline.pattern`` on its output.

===  ===========================================  =========  ===================================================
No.  Change                                       Wall time  Figures
===  ===========================================  =========  ===================================================
-    pattern_fast at tt as run                    353.0 s,   errors 0, 1.6290 ns, dv_far_pct 23.50, 364.10 uA
                                                  384.6 s
1    maximum step 200 ps                          337.1 s    errors 0, 1.6313 ns, 23.61, 364.13 uA
2    maximum step 400 ps                          284.5 s    errors 6, write_q_moves 6: the power-up start fails
3    reltol 2e-3                                  274.1 s    errors 0, 1.6703 ns, 29.73, 365.68 uA
4    trtol 10                                     332.6 s    errors 0, 1.6970 ns, 26.90, 366.59 uA
5    abstol 1e-10                                 365.3 s    errors 0, 1.6314 ns, 23.62, 364.21 uA
6    method gear                                  stopped    slower than every other run, stopped unfinished
                                                             after 7 minutes
-    read_fast at tt, -40 C as run                186.5 s    1.6719 ns, dv_far_pct 25.96, errors 0
7    vntol 1e-4                                   187.3 s    1.6727 ns, 26.10 (5990 iterations)
8    vntol 1e-5                                   194.6 s    1.6724 ns, 25.92
9    bypass off                                   216.0 s    1.6720 ns, 26.01
10   glibc's malloc on transparent huge pages     101.7 to   1.6719 ns, 25.96, errors 0: the waveforms equal
     (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``)  114.1 s    those of the run as it was, byte for byte
===  ===========================================  =========  ===================================================

The looser tolerances (attempts 3 and 4) move the access time by 2.5% and 4% and the differential by
3 to 6 points of the supply, and the longer steps (attempts 1 and 2) gain little or break the
power-up start, so the decks keep their settings. Most of the time goes to the edges of the
accesses, where the transient takes about five iterations a point, and not to the quiet parts of the
cycles. Attempt 10 changes no figure and takes 40% off each run with four at a time; alone it took
91.3 s against 93.0 s, since one run alone has the page walks to itself.

Fix
~~~

The Makefile exports ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1`` (where the environment does not set
it already) for every command that it runs, so that each ngspice run of the sign-off asks the kernel
for huge pages. The machine's transparent huge pages are in madvise mode, which honours that
request; on a machine where they are off, the runs are as slow as before and the results the same.

Result
~~~~~~

``.ci/run`` on a clean clone of commit 5e112fc, which changes only the Makefile's export and the
documents of the run above, with an empty HOME, took 35 min 10 s of wall time on 8 cores, within the budget of 40
minutes and over the specification's aim of 30. It ended SIGNOFF PASS for the core and SIGNOFF OPEN
for the macro with only idd failing; the README's results table gives its figures. The sign-off of
the macro's rows took 1875 s and its faults 203 s. The runs added up to 185 minutes, against 258:

=============  =========================  =============  ==================  ========
Bench          Runs                       Each run       Sum of the runs     Budget
=============  =========================  =============  ==================  ========
pattern_fast   5 corners                  329 to 374 s   29.7 min            4 min
pattern_lv     5 corners                  299 to 390 s   28.8 min            4 min
read_fast      5 corners, -40 and 125 C   62 to 105 s    14.4 min            2 min
read_lv        5 corners, -40 and 125 C   77 to 119 s    16.6 min            2 min
model          5 corners                  274 to 301 s   24.1 min
power_up       5 corners                  160 to 205 s   15.0 min
stretch        5 corners, both modes      130 to 145 s   11.5 min
mode_switch    ss and ff                  135 to 152 s   4.8 min
heavy_load     tt                         102 s          1.7 min
far_cell_fast  ss and sf, 25 samples      6 to 17 s      9.3 min
far_cell_lv    ss and sf, 20 samples      18 to 23 s     13.8 min
bist_flow      once                       160 s          2.7 min
cell benches   rnm, write_margin,         0 to 2 s       12.8 min
               sa_offset, hold
=============  =========================  =============  ==================  ========

Every read run met the budget of 2 minutes. pattern_fast and pattern_lv still miss their 4 minutes
by up to 56% and 63%, and stay on the list in signoff/pending. Alone, with huge pages and no other
run on the machine, pattern_fast at tt took 278 s (``make pattern``, the same tree), so a pattern
run misses 4 minutes even with a core and the memory to itself.

Sign-off run with the long input inverters
------------------------------------------

``.ci/run`` on a clean clone of commit 75ef91c, which gives the input inverter of every register a
long channel (the input hold note), with an empty HOME and no other run on the machine, took
28 min 35 s of wall time on 8 cores, within the budget of 40 minutes and the specification's aim of
30. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the macro with only idd failing. The
sign-off of the macro's rows took 1469 s and its faults 221 s. Each figure below is the wall time of
a run, from its command file to its last output (for the model and the flow, from the first file of
its folder to the last). The runs added up to 145 minutes:

=============  =========================  =============  ==================  ========
Bench          Runs                       Each run       Sum of the runs     Budget
=============  =========================  =============  ==================  ========
pattern_fast   5 corners                  238 to 274 s   21.6 min            4 min
pattern_lv     5 corners                  271 to 295 s   23.6 min            4 min
read_fast      5 corners, -40 and 125 C   65 to 82 s     12.1 min            2 min
read_lv        5 corners, -40 and 125 C   72 to 85 s     13.2 min            2 min
model          5 corners                  171 to 192 s   15.4 min
power_up       5 corners                  136 to 149 s   11.7 min
stretch        5 corners, both modes      91 to 102 s    8.0 min
mode_switch    ss and ff                  146 to 154 s   5.0 min
heavy_load     tt                         77 s           1.3 min
far_cell_fast  ss and sf, 25 samples      9 to 17 s      9.1 min
far_cell_lv    ss and sf, 20 samples      12 to 22 s     11.2 min
bist_flow      once                       91 s           1.5 min
cell benches   rnm, write_margin,         0 to 2 s       11.1 min
               sa_offset, hold
=============  =========================  =============  ==================  ========

Every read run met its budget of 2 minutes. One pattern_fast run (238 s) met 4 minutes and the
other four missed it by up to 14%; every pattern_lv run missed it, by up to 23%. Both stay on the
list in signoff/pending. The README's results table names this run.

Sign-off run with the supply current under its limit
----------------------------------------------------

``.ci/run`` on a clean clone of commit 8a7f168, which brings the supply current under its limit (the
note on the supply current), with an empty HOME and no other run on the machine, took 25 min 56 s
of wall time on 8 cores. It ended SIGNOFF PASS for the core and for the macro (31 of 31 spec items,
3 of 3 faults). The sign-off of the macro's rows took 1329 s and its faults 203 s. Each figure below
is the wall time of a run, measured as before from the files of its folder. The runs added up to
131 minutes:

=============  =========================  =============  ==================  ========
Bench          Runs                       Each run       Sum of the runs     Budget
=============  =========================  =============  ==================  ========
pattern_fast   5 corners                  232 to 236 s   19.4 min            4 min
pattern_lv     5 corners                  249 to 255 s   20.9 min            4 min
read_fast      5 corners, -40 and 125 C   63 to 76 s     11.8 min            2 min
read_lv        5 corners, -40 and 125 C   64 to 88 s     12.0 min            2 min
model          5 corners                  176 to 190 s   15.2 min
power_up       5 corners                  115 to 135 s   10.5 min
stretch        5 corners, both modes      85 to 91 s     7.4 min
mode_switch    ss and ff                  117 to 130 s   4.1 min
heavy_load     tt                         70 s           1.2 min
far_cell_fast  ss and sf, 25 samples      8 to 11 s      7.4 min
far_cell_lv    ss and sf, 20 samples      10 to 16 s     8.2 min
bist_flow      once                       100 s          1.7 min
cell benches   rnm, write_margin,         0 to 2 s       11.4 min
               sa_offset, hold
=============  =========================  =============  ==================  ========

Every read run and every pattern_fast run met its budget; the smaller circuit also shortened the
pattern runs. Every pattern_lv run missed 4 minutes by up to 6% and stays on the list in
signoff/pending. The README's results table names this run.

With the column strip extracted
-------------------------------

``.ci/run`` on a clean clone of commit c14a193, the first with the array and the column strip both
extracted, took 40 min 33 s of wall time with six runs at a time, over the budget of 40 minutes: the
macro's rows took 2090 s and its faults 302 s. pattern_fast took 332 to 353 s a run and pattern_lv
328 to 374 s (from its deck to its waveforms), against 224 to 238 s and 249 to 286 s in the run of
commit 19e3768.

The strip is not what made the runs longer. read_fast at tt, run by ngspice alone from the same
deck four ways at a time on the same machine, took 101.7 s with the strip's extraction, 91.4 s with
every capacitor of the strip removed and 94.6 s with the strip's schematics in its place, and
read_fast at tt on commit a50e7f9 (schematic columns) took 96 s beside a second run of the first
deck, which took 96 s too. The runs of this session were slower than those of the earlier CI runs
on every circuit.

The largest resident size of that read_fast run was 3,086,196 KiB (2.95 GiB) by ``/usr/bin/time
-v``, with or without the huge-page setting, against the 3.3 GB that the Makefile's rule assumed.
The rule now starts one run for every 3.2 GiB of MemAvailable, which gives seven runs at a time on
this machine's 23 GiB in place of six.
