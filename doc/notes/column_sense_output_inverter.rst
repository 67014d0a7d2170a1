Slow sense amplifier output inverters
=====================================

Design
------

Each latch node of the sense amplifier drives an inverter whose switching point lies well below
mid-supply, and that inverter drives one input of the output nand gate. The low switching point keeps
the common-mode dip at the start of the resolve from reaching the output nand gates.

Failure
-------

The first cut used a pfet of 0.42 um by 0.5 um in these inverters. On the sense amplifier bench at
tt and 1.45 V, with a 10% differential, the latch resolved within 150 ps of sae, but the rising edge
of the inverter took another 300 ps, so sae to out was 462 ps. The sa_offset search also read a
systematic offset of 0.31% of VDD, because the outputs were still moving when the bench sampled them.

Cause and fix
-------------

The long pfet made the inverter rise slowly into the nand gate input. The pfet is now 0.42 um by
0.15 um against an nfet of 0.84 um. The winning latch node dips only to about 1.1 V at 1.45 V, far
above the new switching point, so the dip still never reaches the outputs.

Result
------

=====================================  ==========  =========
Figure (tt, 1.45 V, 10% differential)  Before      After
=====================================  ==========  =========
sae to out at 50%                      462 ps      223 ps
nominal offset                         0.31%       -0.04%
=====================================  ==========  =========
