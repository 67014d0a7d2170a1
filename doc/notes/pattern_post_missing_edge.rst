Pattern checker stopped by a missing edge
=========================================

Design
------

obeline/pattern.py reads the waveforms of a macro bench and prints its figures. Some are timed from
an edge of the circuit: dv_far_pct at the rise of sae in each read of word 15, t_wl_sae_ns and
t_clk_wl_ns from the rise of wordline 15.

Failure
-------

In the sign-off run with the planted fault done_from_inverse_q, the macro hung and sae never rose in
access 9. The checker stopped with an error and printed no figure at all, so pattern_tt had no value
and the sign-off could not say that the fault was caught.

Cause and fix
-------------

A missing edge stopped the whole checker, as a missing file does. A figure timed from an edge that
never came is now left out with a line on stderr, and the others are printed. Its row then has no
value and fails. A missing or garbled file, a missing signal or a wrong number of clock edges still
stops the checker. On the waveforms of that faulty run the checker now prints errors = 64 and
sae_overruns = 13.
