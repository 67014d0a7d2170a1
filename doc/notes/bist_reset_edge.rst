Reset test without a reset edge
===============================

Design
------

Every register of the March C- controller has an asynchronous, active-low reset (rst_n), and the
reset test of the controller's testbench checks every output for x or z while rst_n is held low,
first before any clock edge and then with the clock running, and again three edges after rst_n is
released. The second controller in the testbench is driven with lv_mode, background and q unknown.

Failure
-------

The first version of the testbench declared rst_n with the value 0 at time zero. The reset test
then reported all 20 outputs unknown before the first clock edge, and every later check clean.

Cause and fix
-------------

In Icarus a variable's declared value is set before the always blocks start waiting, so the
registers never saw a falling edge on rst_n and kept their x until a rising clock edge took the
reset branch. The controller was not at fault, but the test did not show what it was meant to
show. rst_n now starts unknown, as at power-up, and falls at 1 ns, which every register sees as an
edge, and the first check runs at 2 ns, still before any clock edge.

Result
------

``signoff sim signoff/obeline_bank.toml bist_bench --corner tt`` prints ``x_outputs = 0``. A copy
of the controller whose state register had no reset, run through the same testbench, gave
``x_outputs = 6`` (ce, we and busy of both controllers).
