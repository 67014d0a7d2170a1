Register bank clock later than the dummy register
=================================================

Design
------

The address and we registers form one bank and the data registers another. Each bank takes its
clock pair (gclkn, gclkp) from its own clock gate, which latches its enable while clk is low and
drives the pair for the whole bank, so the flip-flops (``dff_bank``) carry no clock inverters of
their own. The ce register and the dummy register of the control block keep the plain ``dff`` on
clkb. The dummy register must switch after every input register, because go, and with it wlen,
wen and the release of precharge, is timed from it.

Failure
-------

In the first sizing the gate drove gclkp from an inverter behind its nand and gclkn from a second
inverter, with 1.0/2.0 um drivers for the address bank. In a scratch split copy of pattern_fast at
tt (schematic) the address registers switched 0.39 to 0.52 ns after the clock edge and the delayed
dummy output 0.45 to 0.52 ns after it, so in some cycles a register output moved after the dummy.
On the tree before the banks, the same copy had the registers at 0.37 to 0.43 ns and the dummy
output at 0.50 to 0.53 ns.

Cause and fix
-------------

A flip-flop's slave opens on the first of its two clock edges, and both came one stage later than
from a flip-flop's own inverters, through drivers loaded with the whole bank and its wire. gclkn now
comes straight from the nand of the gate, sized at twice the inverter's nfet, and both banks use
2.0/4.0 um drivers (the address bank with a 6 fF wire, the data bank with 10 fF).

Result
------

With the address bank at 2.0/4.0 um, the same copy at tt has the address and we registers at 0.40
to 0.41 ns and the data registers at 0.40 to 0.47 ns, against the dummy output at 0.51 to 0.53 ns.
The supply current rose by 2.1 uA to 349.84 uA in that copy.
