Slow done path at the slow corner
=================================

Design
------

Each column raises done once its output latch agrees with the resolved sense outputs, and the
completion block raises its output when all 16 column dones are high. sae is held until then, so
this path sets how long a read keeps the sense amplifiers on.

Failure
-------

On the scratch column testbench at ss, -40 C and 1.45 V, sae to done was 1057 ps and done to the
completion output 594 ps. Of this, the complement of q took 104 ps and the series pfets of the done
gate another 306 ps, and the two-pfet stack of each completion nor2 gate took 190 ps.

Cause and fix
-------------

The complement of q came from a minimum inverter that drives two gates of the done logic, and the
series pull-ups were small for a pfet path at -40 C. The inverter is now 0.84 um on both sides, the
done gate pull-ups are 1.26 um and the nor2 pull-ups in the completion block are 1.68 um.

Result
------

=====================================  ==========  =========
Figure (ss, -40 C, 1.45 V)             Before      After
=====================================  ==========  =========
sae to done, read of 1                 1057 ps     973 ps
done to completion output              594 ps      514 ps
=====================================  ==========  =========

Later change
------------

The done gates of the columns and the completion tree were replaced by one timing column on the
replica bitline, whose done gate is the one described here (the note on the timing column).
