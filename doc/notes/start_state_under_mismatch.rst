Start state under mismatch
==========================

Design
------

Every macro bench starts from a power-up. The supply ramps from 0 V over 2 ns, the transient runs
with uic, and each storage node that must end high gets a small ``.ic`` bias against 0 V on its
partner, so that every latch resolves in the set direction as the supply rises. ce is then held low
for two rising edges. obeline/stimulus.py writes these lines from obeline/sequence.py.

Failure
-------

Under mismatch at ff and sf, the output latches came up wrong before the first read. Scratch copies
of pattern_fast that stop at 12 ns and save the latch nodes came up wrong in five of six samples at
ff and in all six at sf, 24 bits in all (table below). These bits count as errors in the idle
cycles before the first read.

read_fast at ss, -40 C and 1.98 V counted 28 wrong q bits without mismatch. Sense enable rose at
2.8 ns with ce low, and q went from its start value aaaa to 8000 before the first read.

Cause and fix
-------------

Both failures come from the same start. Until the devices turn on late in the ramp (near 1.3 V at
ss and -40 C, near 1 V at ff), both nodes of a register or latch rise together at about half the
supply, and only the 0.15 V that they started with tells them apart. Two kinds of storage lost even
that.

The output latch is a nand pair, set = nand(out, hold) and hold = nand(outb, set). out and outb
come from the sense latch's pull-ups and lag the ramp, so the nand inputs pull up both set and
hold. In column 4 of ff sample 1 the difference fell from 0.15 V to 0.024 V by 1.0 ns, before out
and outb rose, and mismatch then decided the latch. 23 of the 24 bits lost were columns that held
a 1, because hold's pull-up from outb is the wider device. A 6 ns ramp gave the same q in the same
sample, since out and outb lag it as well. out and outb now start high too, so the nand inputs stay
off and the latch sees only its own feedback.

At ss, -40 C and 1.98 V the ce register's slave (s and sb at 0 and 0.15 V) reached 0.81 V and
0.875 V by 1.5 ns while clkb sat at 0.4 of the supply. When clkb fell, the slave's keeper turned it
the wrong way, and ce_r rose at 2.05 ns. The control block then ran a whole read before the first
edge: go at 2.28 ns, wlen at 2.44 ns, sae at 2.79 ns and restore at 3.63 ns. The address registers
held no predecoded line, so no word should have been selected (wl15, the only wordline that the
deck saves, stayed under 0.2 V), and the columns resolved nearly equal bitlines into 8000. The
path through the control block is the normal one for ce_r high. Biasing the masters to agree with
the slaves did not help, because the slave is shut from its master once clkb is low.

The registers, the phase latch, the clock gates' latches and the output latches (the timing
column's included) now start from 0.4 V against 0 V. At the same point the ce register's slave
held 0.32 V between its nodes at 1.25 ns and ended cleared by 1.75 ns, and in ff sample 1 column
4 held 0.51 V between set and hold at 1.0 ns. The cells keep 0.15 V.

Results
-------

The scratch copies of pattern_fast below were run with ``signoff sim`` at ff and sf,
``--samples 6``, with the start state of commit 388ff87 and of commit ef36de4 (schematic periphery,
extracted array). Each entry is q at 9.5 ns, before the first edge, against 5555.

==========  ==========  ==========  ==========  ==========
Run         ff, before  ff, after   sf, before  sf, after
==========  ==========  ==========  ==========  ==========
nominal     5555        5555        5555        5555
sample 1    5405        5555        5401        5555
sample 2    5555        5555        5105        5555
sample 3    5515        5555        5415        5555
sample 4    5554        5555        1174        5555
sample 5    5115        5555        5115        5555
sample 6    5554        5555        5554        5555
==========  ==========  ==========  ==========  ==========

With the old start, ce_r rose to the supply before the first edge in sf sample 3 and we_r in sf
sample 2. With the new one, ce_r, we_r, go and sae stayed under 0.45 V (their rise with the ramp)
before the first edge in all 14 runs.

read_fast at that point, ``signoff sim signoff/obeline_bank.toml read_fast --corner ss --at vdd=1.98
--at temp=-40`` (schematic periphery, extracted array), gave the figures below. The figures of
commit 388ff87 come from a copy of the deck that also saves the control block's inner nodes.

==============  =====================  =====================
Figure          Commit 388ff87         Commit ef36de4
==============  =====================  =====================
errors          28                     0
t_access_ns     1.7072                 1.7144
dv_far_pct      21.686                 24.196
==============  =====================  =====================

``make montecarlo`` runs pattern_fast at ff and sf with six samples each and tabulates every run.
It was run at ff with two samples, ``make montecarlo MONTECARLO_CORNERS=ff MONTECARLO_SAMPLES=2``,
at commit ef36de4 (schematic periphery, extracted array):

=============  ======  ==========  ===========
Run            errors  dv_far_pct  t_access_ns
=============  ======  ==========  ===========
nominal        0       21.7092     1.3716
sample 1       0       20.1902     1.3821
sample 2       0       16.7531     1.3691
=============  ======  ==========  ===========

write_q_moves and sae_overruns were 0 in all three runs. The target's full run at ff and sf with six
samples each has not been made yet.

power_up at ss, -40 C and 1.98 V, which has no start state, was run at commit 388ff87 with
``signoff sim signoff/obeline_bank.toml power_up --corner ss --at vdd=1.98 --at temp=-40``
(schematic periphery, extracted array). It gave errors 0 and write_q_moves 0, and sae and wl15
stayed under 0.26 V and 0.17 V before the first write's edge at 50 ns, so no read reached sense
enable there. The deck saves no other wordline and not wenb, so it does not show whether another
word was written before that edge.

On the final replica
--------------------

``make montecarlo`` was run whole, pattern_fast at ff and sf with six samples each, at commit
33e86d3, whose circuit is the final replica of commit 2939b67 (schematic periphery, extracted
array). The target ran ``signoff sim signoff/obeline_bank.toml pattern_fast --corner ff,sf
--samples 6 -j 2 --out build/montecarlo`` and printed the table below. It took about 26 minutes of
wall time, two runs at a time.

=============  ======  ==========  ===========
Run            errors  dv_far_pct  t_access_ns
=============  ======  ==========  ===========
ff             0       28.9832     1.3943
ff sample 1    0       41.1894     1.4133
ff sample 2    0       34.0064     1.3879
ff sample 3    0       26.2362     1.4191
ff sample 4    0       31.0496     1.4086
ff sample 5    0       24.4474     1.3945
ff sample 6    0       36.9487     1.4026
sf             0       39.7861     2.1468
sf sample 1    0       38.9378     2.1911
sf sample 2    0       50.2058     2.1778
sf sample 3    0       32.5502     2.1951
sf sample 4    0       41.9414     2.1968
sf sample 5    0       35.4706     2.1682
sf sample 6    0       39.5573     2.1731
=============  ======  ==========  ===========

No run read a bit wrong, and write_q_moves and sae_overruns were 0 in all 14 runs. The smallest
differential under mismatch is 24.45% of VDD (ff sample 5) and the slowest access 2.197 ns (sf
sample 4). ``signoff sim`` itself ends with a failure, because it also judges the supply current
row on the nominal run at ff (about 410 uA against 300 uA). The sign-off judges idd at tt only, and
the target does not use that exit code. An earlier run of the target on the replica of commit
fb81466 also read every bit right.
