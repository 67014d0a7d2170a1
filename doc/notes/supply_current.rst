Supply current above its limit
==============================

Design
------

idd_ua is the mean supply current of pattern_fast at tt, 1.8 V and 25 C, over whole cycles of
alternating reads and writes at 100 MHz. The specification allows 300 uA.

Failure
-------

The first cut drew 415.05 uA (schematic, ``signoff sim signoff/obeline_bank.toml pattern_fast
--corner tt`` on the tree of the commit that gates done on the output latch).

Cause
-----

Nearly all of the current charges nets that swing the full supply once or twice an access. An
estimate from the wire loads and gate counts of the netlists, at 1.8 V and 100 MHz, with reads and writes each
on half the cycles:

=====================================================  ===========  ===============
Net                                                    Load         Current (model)
=====================================================  ===========  ===============
preb, every access                                     96 fF        17 uA
clock into the registers, every cycle                  100 fF       18 uA
sae, reads                                             106 fF       10 uA
wen, writes                                            70 fF        6 uA
wlen, every access                                     60 fF        11 uA
rwla and rwlb, every access in fast mode               2 x 40 fF    14 uA
16 written bitlines, writes                            16 x 36 fF   52 uA
16 read bitlines, about 1.2 V swing, reads             16 x 36 fF   35 uA
=====================================================  ===========  ===============

These nets add up to about 160 uA, before the tapers that drive them, the 27 flip-flops' own clock
inverters and the sense latches. Each is a load that the plan needs at this size, so the row cannot be
met by trimming drivers, and a cut of a quarter needs an architectural change (a lower bitline swing
on writes, a narrower access or fewer bits switched per access).

Attempts
--------

Each attempt is one ``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt`` run
(schematic), except where noted. errors stayed 0 in all three.

===  ===================================================================  =========  ==========
No.  Change                                                               idd_ua     t_access
===  ===================================================================  =========  ==========
0    first cut                                                            415.05     2.1654 ns
1    the lv delay chain entered only while lv is high, the write          406.47     2.1527 ns
     extension chain only on a write (a nand2 in front of each)
2    the 16 data registers clocked through a clock gate that opens on     399.62     2.0989 ns
     writes only (ip/clock_gate.sp); the array netlist typed out again,
     which loads the replica wordlines with 0.55 um gates as in the cell
3    the clock buffer resized for the 11 registers and the gate it now    396.01     2.2080 ns
     drives (first stage 0.42/0.84 um, second 1.5/3 um)
===  ===================================================================  =========  ==========

Attempt 3's figures are from the whole sign-off run (``make signoff``). Its first single run had
started the transient without an operating point (doc/notes/cpu_time.rst) and read 393.87 uA.

The best figure is 396.01 uA, 32% over the limit. The row stays on the list in signoff/pending with
that figure.
