March C- self-test controller
=============================

Design
------

obeline_bist contains the March C- controller (march_c) and a test multiplexer in front of the
macro's ce, we, lv, a and d. While busy is high the macro sees the controller's outputs, otherwise
the chip's own. q goes from the macro to the chip directly and to the controller. The controller
issues one operation a cycle at the macro's clock and compares each read at the next rising edge,
so that q must be valid one access time after the read's edge (4.0 ns in fast mode, 10 ns in
low-voltage mode).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the macro's clock
   * - rst_n
     - input
     - asynchronous reset, active low; every output is 0 while it is low
   * - ce, we, lv, a[3:0], d[15:0]
     - input
     - the chip's access, passed to the macro while busy is low
   * - start
     - input
     - a one-cycle pulse starts a test; ignored while busy is high
   * - lv_mode
     - input
     - lv for the whole test, taken at start
   * - background[15:0]
     - input
     - data background (0 in the elements below), taken at start; its inverse is 1
   * - busy
     - output
     - high from the edge that takes start to the edge that raises done
   * - done
     - output
     - high once the last element ends, until the next start
   * - fail
     - output
     - high after the first miscompare, until the next start
   * - fail_addr[3:0], fail_element[2:0]
     - output
     - word and element of the first miscompare
   * - macro_ce, macro_we, macro_lv, macro_a[3:0], macro_d[15:0]
     - output
     - to the macro's inputs
   * - macro_q[15:0]
     - input
     - the macro's q

Operation
---------

The edge that takes start loads background and lv_mode and raises busy. macro_lv takes lv_mode at
that edge, and the controller keeps ce low for the next cycle, so that lv changes only while ce is
low for a whole cycle. The six elements then run without a pause.

=======  =========  ==========  ==================
Element  Order      Operations  Reads expect
=======  =========  ==========  ==================
0        0 to 15    w0          none
1        0 to 15    r0, w1      background
2        0 to 15    r1, w0      inverse
3        15 to 0    r0, w1      background
4        15 to 0    r1, w0      inverse
5        15 to 0    r0          background
=======  =========  ==========  ==================

The test makes 160 accesses, and done rises 162 cycles after the edge that takes start (1.62 us at
100 MHz, 3.24 us at 50 MHz), at the same edge as the last read's check, so fail is final when done
rises. busy falls at that edge and the chip's inputs reach the macro again. When lv_mode differs
from the chip's lv, the chip must hold ce low at the edge that takes start and at the first edge
after done rises.

Testbench
---------

The testbench runs obeline_bist against the real-number model in Icarus, with the model's last
stage set so that q arrives 4.0 ns after clk in fast mode at 100 MHz and 10 ns after clk in
low-voltage mode at 50 MHz. Faults are written into the model's array between clock edges. Each run
is checked for its fail flag, word and element against the March C- prediction, for 162 cycles to
done, for every access against the expected list of 160 (we, a, d and lv), and for done and fail
holding afterwards. The measured access time of the model is checked against both budgets. The
reset test is described in Reset test without a reset edge.

===================================================  ==========  ====================
Fault in the array                                   Background  Expected first fail
===================================================  ==========  ====================
none                                                 0000, 5a3c  none
word 5 bit 3 stuck at 1                              0000        word 5, element 1
word 5 bit 3 stuck at 0                              0000        word 5, element 2
word 0 bit 15 stuck at 0                             ffff        word 0, element 1
none, after a failing run                            ffff        none
word 10 bit 7 cannot rise                            0000        word 10, element 2
word 10 bit 7 cannot rise, cell left at 0            ffff        word 10, element 1
word 10 bit 7 cannot fall                            0000        word 10, element 3
rise of word 3 bit 0 clears word 9 bit 0             0000        word 9, element 4
rise of word 12 bit 6 sets word 4 bit 6              0000        word 4, element 3
rise of word 7 bit 11 sets word 13 bit 2             0000        word 13, element 1
read of word 14 returns and leaves bit 11 flipped    0000        word 14, element 1
read of word 14 flips bit 11 after returning it      0000        none
none, low-voltage mode                               a5a5        none
word 15 bit 0 stuck at 0, low-voltage mode           a5a5        word 15, element 1
===================================================  ==========  ====================

A cell that flips only after a correct read escapes March C-, because every read is followed by a
write of the same word or, in element 5, by no further read. The testbench expects that escape.

Every run above gave the expected result in ``signoff sim signoff/obeline_bank.toml bist_bench
--corner tt`` (model): failures 0, x_outputs 0. The bench takes under a second on one core.

Flow
----

flow/run.sh runs the stock OpenROAD flow on obeline_bist for sky130hd at 100 MHz on two cores,
with the slow and fast Liberty corners both repaired (ss, 100 C, 1.60 V and ff, -40 C, 1.95 V) and a
hold margin of 0.1 ns. It then runs KLayout's DRC deck of the platform on the GDS, with one thread,
and times the final design once more with the flow's extracted parasitics and a 5% derate, early and
late.

===========================  ============================================
Constraint                   Value
===========================  ============================================
clock                        10 ns; 20 ns in low-voltage mode
uncertainty                  0.20 ns setup, 0.05 ns hold
macro_q                      latest 4.0 ns (10 ns), earliest 0 ns after clk
macro_ce to macro_d          setup 0.7 ns, hold 0.3 ns at the macro
chip inputs                  latest 20% of the period, earliest 0.3 ns
chip outputs                 latest 20% of the period before the edge
loads and drivers            10 fF; sky130_fd_sc_hd__buf_2
===========================  ============================================

The macro's setup is the plan's low-voltage budget of 0.7 ns, above the 0.50 ns measured at ss. Its
hold is taken as 0.3 ns, above the 0.20 ns measured in low-voltage mode at ss (the setup and hold
table of the datasheet). The chip's inputs are given 0.3 ns as their earliest arrival because they
must meet the macro's hold without this block, and the multiplexer only delays them. Budgets count
from clk at the block's port, which is where the macro's clock is taken.

These figures come from ``signoff sim signoff/obeline_bank.toml bist_flow --corner tt`` with the
0.3 ns hold budget (routed layout, OpenRCX parasitics, about 2 minutes on two cores). The
first runs, with the plan's 0.2 ns, gave the same area, cells and setup slacks, and a hold slack of
0.154 ns at the fast corner.

=========================================  ==========
Figure                                     Value
=========================================  ==========
design area, without fill and taps         3676 um2
utilization                                54%
cells, without fill and taps               340
registers                                  44
violations after detailed routing          0
KLayout DRC markers on the GDS             0
antenna violations                         0
setup slack, slow corner                   2.443 ns
setup slack, fast corner                   4.883 ns
hold slack, slow corner                    0.370 ns
hold slack, fast corner                    0.202 ns
=========================================  ==========

The same layout was timed in low-voltage mode at 50 MHz with q at 10 ns, at the kit's nearest
Liberty corners below 1.45 V (ss at 100 C and 1.40 V, ss at -40 C and 1.44 V) and at ff, -40 C and
1.65 V. The worst setup slack is 3.587 ns (ss, -40 C) and the worst hold slack 0.260 ns (ff).

The platform's DRC deck checks the metal layers and the manufacturing grid, not the front end,
which comes from the standard cells. No LVS is run, because the flow's ``make lvs`` fails as
installed. One extraction at the platform's nominal rules serves every corner.
