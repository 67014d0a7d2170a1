Input hold over its budget
==========================

Design
------

Every input of the macro is sampled at the rising edge of clk: ce by its own register, we and the
predecoded address by the address bank behind its clock gate, and d by the data bank behind the
write clock gate. The plan gave 0.2 ns of hold to every input in both modes.

Failure
-------

The window benches (``make window``: every pin changes at every edge, a set time before the next
edge or after the last one, schematic periphery with the extracted array) read back wrong words
when the pins changed 0.20 ns after the edge at ss in fast mode and 0.25 ns after it at ss in
low-voltage mode. The runs at 0.25 ns and 0.30 ns read back every word. At ff both modes held
with 0.20 ns and failed at 0.15 ns.

Cause
-----

The clock reaches the registers through the clock buffer of the control block and then the clock
gates, while the pins reach the registers directly or through one predecoder. At the slow corner
that clock path is longer than the data path by more than the registers' own hold allows, so a pin
that moves soon after the edge is taken in place of the old value.

Fix
---

The input inverter of every register (the ce register and each flop of the address, we and data
banks) has a channel of 0.5 um in place of 0.15 um. It delays the pin on its way to the master, so
the master closes before a pin that moves after the edge can reach it. The clock path is left as it
is, because the clock-to-q of the address registers is part of the access.

Attempts
--------

Each attempt is one change to the schematic on a scratch tree, run with ``signoff sim
tools/window/window.toml`` at ss (schematic periphery, extracted array) at a hold of 0.20 ns
(shift 9.8 in fast mode, 19.8 in low-voltage mode) and at one setup time. The design as it stood
read 16 bits wrong at a hold of 0.20 ns in fast mode with the same command.

===  ===============================================  ==========  ===========  ============
No.  Change                                           Fast, hold  Fast, setup  Low-voltage,
                                                      0.20 ns     0.15 ns      hold 0.20 ns
===  ===============================================  ==========  ===========  ============
1    input inverters of every register at l = 0.5 um  0 errors    59 errors    0 errors
2    the same at l = 1.0 um                           0 errors    not run      not run
3    attempt 1 and the clock gates' enable gate at    0 errors    not run      not run
     l = 0.5 um
4    input inverters at l = 0.3 um                    0 errors    0 errors     40 errors
===  ===============================================  ==========  ===========  ============

Attempt 4 met the hold in fast mode only. Attempt 1, the smallest change that met it in both
modes, is the design. Its setup in fast mode at ss is 0.30 ns, at the plan's budget, and 0.50 ns
in low-voltage mode, within the budget of 0.7 ns.

Result
------

The two commands of ``make window`` (20 runs for each mode at ss and ff, schematic periphery,
extracted array, in steps of 0.05 ns to 0.2 ns), run three at a time on a scratch tree with the
circuit and the window commands of commit 75ef91c, gave:

===========  ==================  =====  ========  =====  ========
Mode         Corner              Setup  Fails at  Hold   Fails at
===========  ==================  =====  ========  =====  ========
fast         ss, -40 C, 1.62 V   0.30   0.25      0.15   0.10
fast         ff, 125 C, 1.98 V   0.10   0.05      0.10   0.05
low-voltage  ss, -40 C, 1.45 V   0.50   0.40      0.20   0.15
low-voltage  ff, 125 C, 1.65 V   0.20   0.10      0.10   0.05
===========  ==================  =====  ========  =====  ========

Every figure is in ns and within the plan's budgets of 0.3 ns setup and 0.2 ns hold in fast mode
and 0.7 ns and 0.2 ns in low-voltage mode. The window is wider than before (0.45 ns against 0.35 ns
in fast mode at ss), because the long inverter passes the pin slowly through its threshold. The
self-test controller's flow keeps 0.7 ns of setup and 0.3 ns of hold as the budgets of the macro's
inputs, which cover these figures.
