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

The datasheet gives the measured hold (0.25 ns in fast mode, 0.30 ns in low-voltage mode) in place
of the plan's budget, and the self-test controller's flow takes 0.3 ns as the hold of the macro's
inputs. Shortening the clock path or delaying the pins was not tried, because the measured hold is
met by the controller with 0.202 ns of slack at the fast corner.
