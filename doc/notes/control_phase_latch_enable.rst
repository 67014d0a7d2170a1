Phase latch enable of the wrong polarity
========================================

Design
------

go is the exclusive OR of the delayed dummy register output and a phase latch that copies it at the
end of every access. The latch must be transparent while ce_r is low or once restore is set and the
replica bitline is back up, and opaque from the clock edge until then.

Failure
-------

In the first macro transient (tt, 125 C, 1.62 V) go never rose. The phase latch followed the dummy
register at once, so the comparison saw no change and the wordline, sae and wen stayed low for
every access.

Cause and fix
-------------

The enable gate computes the condition above as a NAND output, which is high while the latch should
be transparent. It was wired to the latch's active-low enable input, so the latch was open during
the access and shut outside it. The NAND output now drives the active-high enable and an inverter
gives the complement.

Result
------

The same transient then wrote and read word 15: go about 1 ns after the clock edge, the wordline at
about 1.5 ns, sae at 2.5 ns and q at 3 ns.
