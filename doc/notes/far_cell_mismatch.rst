Far column under mismatch at tt and fs
======================================

The far column benches far_cell_fast and far_cell_lv (described in the note on the far column
bench) run the far cell's column, its replica column, the control block and the decoder from a
power-up start, with every device drawing its own mismatch. The sign-off judges their differential
at sense enable (mean minus 3 sigma, at least 10% of the supply in use) and their wrong reads (none)
at ss, sf and ff. ``make mismatch`` runs the same benches at tt and fs, which the sign-off leaves out,
with 25 samples in fast mode and 20 in low-voltage mode. It is not part of CI.

Results
-------

The runs were made at commit e489353, whose circuit is the final replica of commit fb81466
(schematic, extracted array capacitance on the slice's wordlines, mismatch samples).
``make mismatch JOBS=2`` ran ``signoff sim signoff/obeline_bank.toml far_cell_fast --corner tt,fs
--samples 25 -j 2 --out build/mismatch/far_cell_fast``, which failed at fs, so the target stopped
before the low-voltage bench and its tables. The target's remaining steps were then run one by one
on the same folders: ``signoff sim signoff/obeline_bank.toml far_cell_lv --corner tt,fs --samples
20 -j 2 --out build/mismatch/far_cell_lv`` and ``python3 tools/mismatch/table.py`` for each bench
(``build/mismatch/far_cell_fast far_cell_fast tt,fs 25`` and ``build/mismatch/far_cell_lv
far_cell_lv tt,fs 20``). Each bench took about 5 minutes of wall time, two samples at a time. All
figures are in percent of the supply in use.

=============  ======  =======  =====  =====  =====  =====  ===============  ======
Bench          Corner  Samples  Min    Max    Mean   Sigma  Mean - 3 sigma   Errors
=============  ======  =======  =====  =====  =====  =====  ===============  ======
far_cell_fast  tt      25       15.69  40.81  25.23  5.92   7.48             0
far_cell_fast  fs      25       10.92  37.54  24.30  6.98   3.36             1
far_cell_lv    tt      20       50.60  82.12  68.35  8.38   43.20            0
far_cell_lv    fs      20       45.47  97.26  69.34  13.14  29.92            1
=============  ======  =======  =====  =====  =====  =====  ===============  ======

Fast mode misses 10% of VDD as mean minus 3 sigma at both corners, and ``signoff sim`` reported the
row far_cell_mismatch_fast as missed, with 3.355% at fs as its worst value, and far_cell_reads_fast
as missed by fs sample 15. Low-voltage mode met far_cell_mismatch_lv at both corners, and
far_cell_reads_lv was missed by fs sample 15 as well. The low-voltage differential now spreads
widely (sigma 8.4 and 13.1 points), where the far column bench note gives a sigma under 0.5% of the
supply at ss and sf for the slice before the final replica.

In fs sample 15 of both benches the first read (word 14, at the third clock edge) did not take
place. Neither wl14 nor sae rose in that cycle, and q kept its start value 0, which counts as the one
wrong read. The three reads that followed were right. In fast mode the sample's dv_far_pct (its two
reads of word 15) was 22.62%. The decks save clk, vdd, bl, blb, sae, q, wl14 and wl15 only, so the
control node that missed the cycle was not found.

In three samples of both benches (tt samples 1 and 7, fs sample 1) sae crossed half the supply
before the first clock edge, while wl14 and wl15 stayed under half the supply. In fast mode this
was at 2.87, 2.88 and 3.74 ns, and in low-voltage mode at 3.68, 3.61 and 7.14 ns. These samples
read every word right.
