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

``make mismatch JOBS=2`` was run at commit 33e86d3 (the final replica; schematic periphery,
extracted array cells, mismatch samples). It ran ``signoff sim signoff/obeline_bank.toml
far_cell_fast --corner tt,fs --samples 25 -j 2 --out build/mismatch/far_cell_fast`` and the same for
far_cell_lv with 20 samples, and printed the tables of tools/mismatch/table.py. All figures are in
percent of the supply in use.

=============  ======  =======  =====  =====  =====  =====  ===============  ======
Bench          Corner  Samples  Min    Max    Mean   Sigma  Mean - 3 sigma   Errors
=============  ======  =======  =====  =====  =====  =====  ===============  ======
far_cell_fast  tt      25       29.69  49.56  37.59  5.06   22.41            0
far_cell_fast  fs      25       29.28  52.35  39.10  5.82   21.63            0
far_cell_lv    tt      20       70.66  91.59  80.67  5.30   64.77            0
far_cell_lv    fs      20       67.85  95.82  78.74  8.14   54.33            0
=============  ======  =======  =====  =====  =====  =====  ===============  ======

Every sample read every word right. Fast mode keeps more than the plan's 12% as mean minus 3 sigma
at both corners, as the sign-off's rows do at ss, sf and ff (21.37%, 25.93% and 22.12% in the
sign-off run of .ci/run on a clean clone of commit 19e3768). Low-voltage mode, with half the replica
cells, spreads by 5 to 8 points, where the slice before the replica redesign stayed within half a
point of the whole supply.

An earlier run of this target on the replica of commit fb81466, before the phase latch took its
input two gates late and before the far column benches started their registers 0.4 V apart, lost
the first read of fs sample 15 in both modes, for the cause in the note on the first access lost,
and raised sae before the first edge in three samples, from the old 0.15 V start of its registers.
