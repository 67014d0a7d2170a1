done taken at the q pin
=======================

Design
------

Each column raises done once its output latch holds the value that the sense amplifier resolved.
The completion block ANDs the 16 dones, and the control block holds sae, then starts the restore
and clears go, only once all of them are high.

Failure
-------

done was built from q at the pin and from an inverter on it. q drives the customer's load, so the
time that sae stays high, and with it the restore and the end of go, grew with that load. With a
heavy enough load an access would overrun its period and the next access would be dropped without
any sign.

Cause and fix
-------------

The pin was used as the latch's state. The output latch is a nand pair, set = nand(out, hold) and
hold = nand(outb, set), and q is the complement of hold. done is now::

    done = (not out and not hold) or (not outb and not set)

Each term looks at the latch node that the sense output does not force directly, so done rises only
once the latch holds the new value by itself, also when q already held it. The inverter on q is
gone, and the done gate is 0.84 um pfet and 0.42 um nfet.

Result
------

A scratch copy of read_fast at tt (1.8 V, 25 C) with 100 fF on every q in place of 10 fF completed
every access: errors 0, sae_overruns 0, t_access_ns 2.408 (schematic, the read_fast stimulus with
its q loads changed, run through ngspice on one thread and measured with obeline.pattern). sae
stayed high for 1.13 to 1.16 ns on its reads, against 0.99 to 1.17 ns in pattern_fast at tt with
10 fF.

The planted fault tests/faults/done_from_inverse_q.patch swaps the two latch nodes in the done gate.
A copy of the project at the commit that adds the heavy-load bench, with it applied, gave the
figures below in ``signoff sim signoff/obeline_bank.toml pattern_fast --corner tt`` (schematic
periphery, extracted array). The faulty run printed no dv_far_pct, and the rows on it report the
figure as not measured, which also fails.

==============  ==========  ===========
Figure          Design      Fault
==============  ==========  ===========
errors          0           232
sae_overruns    0           13
write_q_moves   0           96
==============  ==========  ===========

Later change
------------

The done gates of the columns and the completion tree were replaced by one timing column on the
replica bitline, whose done gate is the one described here (the note on the timing column).
