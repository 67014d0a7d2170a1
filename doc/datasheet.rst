Obeline-Bank datasheet
======================

Obeline-Bank is a synchronous 16-word by 16-bit 6T SRAM macro on SKY130, built from the kit's
nfet_01v8 and pfet_01v8 devices. Every access reads or writes a whole word in one clock cycle. A
replica bitline times sense enable and the end of a read's wordline pulse (a write's pulse comes
from a delay chain). The replica wordlines rise through copies of the row path, four replica cells
discharge a replica bitline loaded like three and a half bitlines, and a lead of copies of the gates
from the detector to sense enable cancels their delay, so that the far cell's differential at sense
enable follows the cell current over process, supply and temperature. The lv pin halves the replica's
cells, so that reads in low-voltage mode keep a larger differential.
A March C- self-test controller with a test multiplexer on the macro's inputs is supplied as
synthesisable SystemVerilog.

Each figure below names the run that made it and the netlist that was simulated: the model (the
real-number SystemVerilog model), the schematic (hand-written SPICE), or extracted (the drawn core
from Magic, capacitance only). The macro benches simulate the array and the column strip (the 16
columns and the timing column) from their extractions and the rest of the periphery (registers,
decoder, control, isolation driver) from its schematic, which the Netlist column of the results
table marks as extracted array and column strip, schematic periphery. The column benches
(far_cell_fast, far_cell_lv, far_cell_weak) instance the extracted bitcell, replica and edge cells of
one column and the extracted column cells, with the schematic control and decoder (extracted array
cells and column cells, schematic periphery). The cell benches run the extracted bitcell alone, and
sa_offset runs the extracted sense latch and precharge with the schematic isolation driver. The
self-test controller's rows are marked RTL for its bench and routed layout for its flow.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The rising edge starts an access.
   * - ce
     - input
     - Access enable, sampled at the rising edge. With ce low no register is clocked, no wordline
       rises and q holds.
   * - we
     - input
     - 1 writes, 0 reads. Sampled.
   * - lv
     - input
     - 0 selects fast mode, 1 low-voltage mode. Changed only while ce is low for a whole cycle.
   * - a0 to a3
     - input
     - Word address. Sampled.
   * - d0 to d15
     - input
     - Write data. Sampled.
   * - q0 to q15
     - output
     - Read data, held until the next read and unchanged by writes. Each drives 10 fF.
   * - vdd, vss
     - supply
     - One supply for the whole macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - lv
     - Supply
     - Clock
     - Temperature
   * - fast
     - 0
     - 1.62 to 1.98 V
     - up to 100 MHz
     - -40 to 125 C
   * - low-voltage
     - 1
     - 1.45 to 1.65 V
     - up to 50 MHz
     - -40 to 125 C

The array holds its data down to 1.2 V with the clock stopped or ce low (hold margin below).

The res and cap settings of the corners select the kit's resistor and capacitor models, which no
block of the macro uses, so they change no wire.

Power-up and mode change
------------------------

ce must be held low for two rising clock edges after the supply is valid. The registers and latches
come up in any state, and several wordlines can rise during the ramp, so the array's contents are
undefined until written. The power_up bench ramps the supply over 20 ns with the clock running and
no node given a start value, holds ce low for two edges, and then writes and reads back four words.

lv may change only while ce is low for a whole cycle, at a supply that both modes accept (1.62 to
1.65 V), or with the supply changed while ce is low. The mode_switch bench changes lv with ce low at
ss and ff and reads before and after.

Timing
------

Every input is sampled at the rising edge of clk. q is valid one access time after that edge and
holds until the next read.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast mode
     - Low-voltage mode
     - Run
   * - clock period, least
     - 10 ns (100 MHz)
     - 20 ns (50 MHz)
     - the pattern benches run at these periods at every corner; shorter periods were not run
   * - clock to q, worst
     - 2.797 ns (ss, -40 C, 1.62 V)
     - 4.135 ns (ss, -40 C, 1.45 V)
     - access_fast and access_lv rows of the sign-off run of commit c14a193 (extracted array and
       column strip, schematic periphery)
   * - clock to q, tt, 25 C
     - 1.835 ns (1.8 V)
     - 2.571 ns (1.55 V)
     - read_fast and read_lv at tt in the model bench of that run
   * - setup of every input, with the input then held until the same time before the next edge
     - 0.30 ns (held 9.70 ns)
     - 0.50 ns (held 19.50 ns)
     - window benches, worst of ss and ff (commits 75ef91c and 8a7f168) and of ss and sf at 125 C
       (commit 388ff87), found at ss, -40 C
   * - hold of every input, with the input valid from the same time after the edge before
     - 0.15 ns (valid 9.85 ns ahead)
     - 0.20 ns (valid 19.80 ns ahead)
     - window benches, worst of ss and ff (commits 75ef91c and 8a7f168) and of fs at -40 C (commit
       388ff87), found at ss, -40 C

Setup and hold were found with the window benches (tools/window/window.toml), which run the macro
(schematic periphery, extracted array; not run again with the column strip extracted) through
writes and reads in which every pin changes once a cycle, so that a wrong capture of ce, we, any
address bit or any data bit gives a wrong word. The pins change a set time ahead of the next rising
edge (setup) or after the last one (hold), at the 50% point of a 100 ps edge behind 1 kohm. Each
figure is the shortest time tested that read back every word, and the next shorter time tested
failed.

The setup was therefore measured with the input held for nearly a whole period after the edge, and
the hold with the input valid for nearly a whole period ahead of it, and each figure holds only
with the other time that long. The two do not hold together. A run of the whole macro at ss, -40 C
(extracted array and column strip, schematic periphery, 10 fF on every q) held every input at its
value only from the setup time before each rising edge to the hold time after it, and at the
inverse value for the rest of the cycle. It read back 32 of 64 bits wrong in fast mode (1.62 V,
100 MHz) and in low-voltage mode (1.45 V, 50 MHz), as did windows 20 ps longer on each side. Its
deck is not in the repository. A register that must take a 0 from a pin that is low only inside
the window takes a 1, because its long-channel input inverter has not finished rising when the pin
returns high and its output falls back before the master closes. No combined window has been
measured.

The circuit of commit 8a7f168 changed the decoder, the control block's enables and the columns but
not the registers, the clock buffer, the clock gates or the path from the pins to the registers.
Its window benches were run again at ss only, at the times on either side of each boundary
(``signoff sim tools/window/window.toml window_fast --corner ss --at shift=0.3,0.25,9.85,9.9`` and
``window_lv`` at ``shift=0.5,0.4,19.8,19.85``): setup 0.30 ns and 0.50 ns and hold 0.15 ns and
0.20 ns read back every word and the next times tested failed, as on commit 75ef91c. The ff corner
and the other times were not run again.

The long input inverters of the registers are slowest hot, and hold may be worst at fs, -40 C, so
the circuit of commit 388ff87 was run for setup at ss and sf at 125 C and for hold at fs at -40 C,
in both modes. ss_hot is the ss corner of tools/window/window.toml at 125 C. The times started at
the published figures and stepped by 0.05 ns until a run failed, one command for each pair of
times, run from the project's root with SIGNOFF_DIR set to it as ``make window`` does, and each
into its own ``--out`` folder::

   signoff sim tools/window/window.toml window_fast --corner ss_hot,sf --at shift=0.3,0.25 -j 2
   signoff sim tools/window/window.toml window_fast --corner ss_hot,sf --at shift=0.2,0.15 -j 2
   signoff sim tools/window/window.toml window_lv --corner ss_hot,sf --at shift=0.5,0.45 -j 2
   signoff sim tools/window/window.toml window_lv --corner ss_hot,sf --at shift=0.4,0.35 -j 2
   signoff sim tools/window/window.toml window_lv --corner ss_hot,sf --at shift=0.3,0.25 -j 2
   signoff sim tools/window/window.toml window_lv --corner ss_hot,sf --at shift=0.2,0.15 -j 2
   signoff sim tools/window/window.toml window_fast --corner fs --at shift=9.85,9.9 -j 2
   signoff sim tools/window/window.toml window_lv --corner fs --at shift=19.8,19.85 -j 2
   signoff sim tools/window/window.toml window_lv --corner fs --at shift=19.9,19.95 -j 2

At these points every time tested down to the figure in the table below read back every word, and
every shorter time tested failed. ``make window`` runs these points again at the two times either
side of each boundary.

.. list-table::
   :header-rows: 1

   * - Mode
     - Corner
     - Circuit
     - Setup
     - Fails at
     - Hold
     - Fails at
   * - fast
     - ss, -40 C, 1.62 V
     - 75ef91c, 8a7f168
     - 0.30 ns
     - 0.25 ns
     - 0.15 ns
     - 0.10 ns
   * - fast
     - ff, 125 C, 1.98 V
     - 75ef91c
     - 0.10 ns
     - 0.05 ns
     - 0.10 ns
     - 0.05 ns
   * - fast
     - ss, 125 C, 1.62 V
     - 388ff87
     - 0.20 ns
     - 0.15 ns
     - not run
     -
   * - fast
     - sf, 125 C, 1.62 V
     - 388ff87
     - 0.20 ns
     - 0.15 ns
     - not run
     -
   * - fast
     - fs, -40 C, 1.62 V
     - 388ff87
     - not run
     -
     - 0.15 ns
     - 0.10 ns
   * - low-voltage
     - ss, -40 C, 1.45 V
     - 75ef91c, 8a7f168
     - 0.50 ns
     - 0.40 ns
     - 0.20 ns
     - 0.15 ns
   * - low-voltage
     - ff, 125 C, 1.65 V
     - 75ef91c
     - 0.20 ns
     - 0.10 ns
     - 0.10 ns
     - 0.05 ns
   * - low-voltage
     - ss, 125 C, 1.45 V
     - 388ff87
     - 0.25 ns
     - 0.20 ns
     - not run
     -
   * - low-voltage
     - sf, 125 C, 1.45 V
     - 388ff87
     - 0.25 ns
     - 0.20 ns
     - not run
     -
   * - low-voltage
     - fs, -40 C, 1.45 V
     - 388ff87
     - not run
     -
     - 0.15 ns
     - 0.10 ns

Setup at 125 C came out shorter than at ss, -40 C in both modes, and hold at fs equal to (fast
mode) or shorter than (low-voltage mode) the hold at ss, -40 C, so the worst points and the
published figures are those of ss, -40 C. Every point lies within the first budgets of 0.3 ns setup
(fast mode), 0.7 ns setup (low-voltage mode) and 0.2 ns hold.

The replica redesign changed the control block after the registers: the dummy register's delay
stages, the phase comparison and everything after it. It left the registers, the clock buffer, the
clock gates and the paths from the pins to the registers as they were, and the window benches were
not run on it.

The clock reaches the input registers through the clock buffer and the clock gates, while the pins
reach them directly or through a predecoder. The input inverter of every register has a long
channel, which delays the pin behind the closing of the master, so that the hold stays within
0.2 ns at ss. The same delay sets the setup at ss.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Current
     - Run
   * - 100 MHz, alternating reads and writes, tt, 1.8 V, 25 C
     - 312.2 uA (limit 300 uA, not met)
     - idd row of the sign-off run of .ci/run on a clean clone of commit c14a193 (pattern_fast,
       extracted array and column strip, schematic periphery)
   * - 100 MHz clock running, ce low, tt, 1.8 V, 25 C
     - 21.7 uA
     - idle_ua of the power_up bench at tt in the same run (extracted array and column strip,
       schematic periphery)

The active current misses the specification's 0.3 mA at tt by 12.2 uA, and the row is on the list
of open items. With the columns' wires estimated (13 fF a column and 6 fF on each enable) the same
circuit drew 296.8 uA (the sign-off run of commit 19e3768). The drawn strip carries 514 fF of
wiring, about twice those estimates, and a run with the strip's capacitors removed drew 276.9 uA,
so its wires cost 35.3 uA, most of it on the enables, the bitlines and the sense nodes, which swing
the whole supply on every access. The same pattern in the run of commit c14a193 drew 269 uA at ss,
284 uA at sf, 275 uA at fs and 428 uA at ff; the specification judges the typical corner only.
Every bitline still swings most of the supply on a read before the wordline falls. The split of
the current, the three attempts made with the strip drawn and the changes that first brought it
under the limit are recorded in the note on the supply current.

Area
----

The core is drawn: the bitcell, the replica, edge and tap cells, the array with its replica column,
edge ring, tap row and wordline feed margin, and the column strip below it.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Source
   * - bitcell pitch
     - 5.62 um by 1.34 um (7.53 um2)
     - the drawing script
   * - array with replica column, edge ring and tap row
     - 111.88 um by 26.08 um (2917.8 um2)
     - array.area_um2 of ``signoff run signoff/core.toml``
   * - column strip: 16 data columns and the timing column
     - 101.16 um by 20.47 um (2070.7 um2)
     - column_strip.area_um2 of the same run
   * - one data column (precharge, write driver, sense latch, output latch)
     - 5.62 um by 17.46 um (98.1 um2)
     - the drawing script
   * - self-test controller with test multiplexer (sky130hd cells)
     - 3676 um2 of cells, 340 cells
     - bist_flow (routed layout)

The rest of the periphery (registers, decoder, control, isolation driver) is a schematic and has no
drawn area.

Results
-------

.. results: generated by tools/results_table.py; do not edit

Figures from the sign-off run of .ci/run on a clean clone of commit c14a193, 40 min 33 s on 8 cores. Each row gives the worst value over the corners and samples that gave one, where it was found, the netlist that was simulated and the run's status of the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Netlist
     - Status
   * - pattern_tt
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - pattern_fast
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - pattern_lv
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - access_fast
     - at most 4
     - 2.797
     - ns
     - ss temp=-40 vdd=1.62
     - extracted array and column strip, schematic periphery
     - met
   * - access_lv
     - at most 10
     - 4.135
     - ns
     - ss temp=-40 vlv=1.45
     - extracted array and column strip, schematic periphery
     - met
   * - dv_fast
     - at least 10
     - 30.69
     - % of VDD
     - ff
     - extracted array and column strip, schematic periphery
     - met
   * - dv_lv
     - at least 10
     - 61.39
     - % of VDD
     - ff
     - extracted array and column strip, schematic periphery
     - met
   * - rnm
     - at least 50
     - 225.9
     - mV
     - sf temp=-40 vdd=1.45, 3sigma of 50 samples
     - extracted bitcell
     - met
   * - write_margin
     - at least 150
     - 335.7
     - mV
     - ss vdd=1.45, 3sigma of 50 samples
     - extracted bitcell
     - met
   * - sa_offset
     - -10 to 10
     - 3.86
     - % of VDD
     - ss vdd=1.45, 3sigma of 50 samples
     - extracted precharge and sense latch, schematic periphery
     - met
   * - idd
     - at most 300
     - 312.2
     - uA
     - tt
     - extracted array and column strip, schematic periphery
     - missed
   * - hold
     - at least 60
     - 409.7
     - mV
     - fs temp=125 vdd=1.2, 3sigma of 50 samples
     - extracted bitcell
     - met
   * - model_access
     - at most 15
     - 4.31
     - %
     - ff
     - model
     - met
   * - logic_bench
     - at most 0
     - 0
     - checks
     - tt
     - RTL
     - met
   * - logic_reset
     - at most 0
     - 0
     - outputs
     - tt
     - RTL
     - met
   * - logic_routed
     - at most 0
     - 0
     - violations
     - tt
     - routed layout
     - met
   * - logic_setup
     - at least 0
     - 2.443
     - ns
     - tt
     - routed layout
     - met
   * - logic_hold
     - at least 0
     - 0.202
     - ns
     - tt
     - routed layout
     - met
   * - sense_stretch
     - at least 1.6
     - 1.644
     - ratio
     - sf
     - extracted array and column strip, schematic periphery
     - met
   * - read_completes_fast
     - at most 0
     - 0
     - accesses
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - read_completes_lv
     - at most 0
     - 0
     - accesses
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - write_keeps_q_fast
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - write_keeps_q_lv
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - wm_start_state
     - at least 1
     - 1
     - flag
     - ss vdd=1.45 sample 1
     - extracted bitcell
     - met
   * - power_up
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - heavy_load_completes
     - at most 0
     - 0
     - accesses
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - heavy_load_reads
     - at most 0
     - 0
     - bits
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - mode_switch
     - at most 0
     - 0
     - bits
     - ss
     - extracted array and column strip, schematic periphery
     - met
   * - sense_window
     - at most 50
     - 40.14
     - % of VDD
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - read_dv_fast
     - at least 10
     - 33.65
     - % of VDD
     - tt
     - extracted array and column strip, schematic periphery
     - met
   * - read_dv_fast_range
     - at least 10
     - 37.99
     - % of VDD
     - ff temp=-40 vdd=1.98
     - extracted array and column strip, schematic periphery
     - met
   * - read_window_fast
     - at most 45
     - 44.76
     - % of VDD
     - ss temp=-40 vdd=1.62
     - extracted array and column strip, schematic periphery
     - met
   * - read_errors_fast
     - at most 0
     - 0
     - bits
     - tt temp=-40 vdd=1.62
     - extracted array and column strip, schematic periphery
     - met
   * - read_errors_cold_top
     - at most 0
     - 0
     - bits
     - ss temp=-40 vdd=1.98
     - extracted array and column strip, schematic periphery
     - met
   * - far_cell_mismatch_fast
     - at least 10
     - 19.81
     - % of VDD
     - ss, 3sigma of 25 samples
     - extracted array cells and column cells, schematic periphery
     - met
   * - far_cell_mismatch_lv
     - at least 10
     - 46.43
     - % of VDD
     - ff, 3sigma of 20 samples
     - extracted array cells and column cells, schematic periphery
     - met
   * - far_cell_reads_fast
     - at most 0
     - 0
     - reads
     - ss sample 1
     - extracted array cells and column cells, schematic periphery
     - met
   * - far_cell_reads_lv
     - at most 0
     - 0
     - reads
     - ss sample 1
     - extracted array cells and column cells, schematic periphery
     - met
   * - far_cell_weak_reads
     - at most 0
     - 0
     - reads
     - ss sample 1
     - extracted array cells and column cells, schematic periphery
     - met
   * - model_sense_window
     - at most 50
     - 48.13
     - % of VDD
     - tt
     - model
     - met

.. end of results

Margins under mismatch
----------------------

Each margin row takes the mean minus 3 sigma over fixed-seed mismatch samples of every device of
its bench. The sample counts are those of the results table: 50 for the read noise margin (1.45 V,
-40 C, every corner), the write margin (1.45 V, ss and sf), the sense amplifier's offset (1.45 V,
every corner) and the hold margin (1.2 V, 125 C, every corner, printed but not gating), 25 for the
far cell's differential in fast mode and 20 in low-voltage mode (column bench, ss, sf and ff; tt
and fs in ``make mismatch``, doc/notes/far_cell_mismatch.rst). Every sample of those column benches
must also read its words right, and a column bench whose far cell has 0.35 um access devices
(far_cell_weak, 25 samples at ss and ff) must read right with its differential near the floor. All
margins are untrimmed.

Real-number model
-----------------

model/obeline_bank_model.sv is a real-number SystemVerilog model with the macro's ports. It composes
the read access from the stages of the read path, with a fast-mode and a low-voltage value of every
parameter:

.. list-table::
   :header-rows: 1

   * - Term
     - Equation
   * - replica, rwla to the detector's output
     - t_rbl = T_WL_RISE / 2 + C_RBL x DV_DET / (K x I_REP) + T_DET, with K = 4 in fast mode and 2 in
       low-voltage mode and C_RBL rbl's own capacitance
   * - wordline to sense enable
     - t_wl_sae = t_rbl - T_RWL_LEAD + T_DET_SAE
   * - far bitline differential at sense enable
     - dv = min(I_CELL x (t_wl_sae - T_WL_RISE / 2) / C_BL, VSUP)
   * - clock to q
     - t_access = T_CLK_WL + t_wl_sae + T_SAE_Q

The model bench of the sign-off takes every parameter, at each corner, from runs of the far column
slice (the last data column with the replica column, control, decoder and registers) in both modes,
runs the model in Icarus, and runs read_fast and read_lv of the whole macro at the same corner. The
row model_access holds the worse mode's error to 15%. At tt (the model bench's run at tt in the
sign-off run of .ci/run on a clean clone of commit 19e3768, whose circuit is that of the results
table):

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast mode, vdd 1.8 V
     - Low-voltage mode, vlv 1.55 V
   * - clock to wordline (T_CLK_WL)
     - 1.275 ns
     - 1.713 ns
   * - replica wordline ahead of the data wordline (T_RWL_LEAD)
     - 0.207 ns
     - 0.288 ns
   * - cell read current (I_CELL), bitline and rbl capacitance (C_BL, C_RBL)
     - 187 uA, 22.7 fF, 81.1 fF
     - 128 uA, 25.3 fF, 67.0 fF
   * - sense enable to q into 10 fF (T_SAE_Q)
     - 0.359 ns
     - 0.472 ns
   * - access, model
     - 1.799 ns
     - 2.527 ns
   * - access, transistors (schematic periphery, extracted array)
     - 1.777 ns
     - 2.499 ns
   * - far bitline differential at sense enable, model
     - 45.2% of the supply
     - 82.2%

C_RBL is an effective value, the replica cells' current over rbl's steepest fall while the replica
wordline is still rising, and reads above rbl's drawn and added load (the note on the real-number
model).

Self-test controller
--------------------

obeline_bist (rtl/) holds the March C- controller and a test multiplexer on the macro's ce, we, lv,
a and d. The edge that takes start loads the data background and lv_mode, raises busy and switches
lv, and ce stays low for one cycle. The elements up(w0), up(r0,w1), up(r1,w0), down(r0,w1),
down(r1,w0) and down(r0) follow with one access a cycle, where 0 is the background and 1 its
inverse, and each read is compared at the next rising edge. done rises 162 cycles after the edge
that takes start (160 accesses, 1.62 us at 100 MHz). fail, fail_addr (the first failing word) and
fail_element (its element, 0 to 5 in the order above) are then final and hold until the next
start. After reset (rst_n, asynchronous, active low) every output is 0.

.. list-table::
   :header-rows: 1
   :widths: 18 10 55

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - the macro's clock; asynchronous reset, active low
   * - ce, we, lv, a, d
     - input
     - the chip's access, passed to the macro while no test runs
   * - start, lv_mode, background
     - input
     - a one-cycle start pulse, the mode of the test, the data background
   * - busy, done, fail, fail_addr, fail_element
     - output
     - the test's state and its first miscompare
   * - macro_ce, macro_we, macro_lv, macro_a, macro_d
     - output
     - to the macro's inputs
   * - macro_q
     - input
     - from the macro's q

When lv_mode differs from the chip's lv, the chip must hold ce low at the edge that takes start
and at the first edge after done rises, so that lv changes only with ce low.

The testbench (benches/bist/) runs obeline_bist against the real-number model in Icarus, fault-free
and with faults injected into the model's array: stuck-at cells, cells that cannot rise or fall,
coupling faults between two words and a read that flips its cell. Each is flagged at the word and
element that March C- predicts (the bist_bench rows in the results table). A cell that flips after
returning the right value on its last read is outside what March C- detects, and the bench expects
it to pass.

The stock OpenROAD flow on sky130hd at 100 MHz, with q at 4.0 ns after clk and the macro's measured
setup and hold as the budgets of its inputs, gives the figures below (routed layout, OpenRCX
parasitics, 5% derate, the bist_flow bench of the sign-off).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area of cells without fill and taps (utilization)
     - 3676 um2 (54%)
   * - cells without fill and taps (registers)
     - 340 (44)
   * - routing DRC, KLayout DRC and antenna violations
     - 0
   * - setup slack, fast mode, ss 100 C 1.60 V Liberty
     - 2.443 ns
   * - hold slack, fast mode, ff -40 C 1.95 V Liberty
     - 0.202 ns
   * - setup and hold slack, low-voltage mode at 50 MHz
     - 3.587 ns (ss -40 C 1.44 V), 0.260 ns (ff -40 C 1.65 V)

Resistive bridges
-----------------

The resistive-bridge study (doc/bridge_study.rst) bridges one cell of the far column on the
schematic at tt, 1.45 V and -40 C in low-voltage mode, at five sites from 1 kohm to 10 Mohm. Every
fault appeared at 1 kohm or 10 kohm and none at 100 kohm or more, where the smallest read
differential of the column stayed at 43% of the supply. The March C- controller, run against a
behavioural memory that replays each case's behaviour, caught every case with a fault.

.. list-table::
   :header-rows: 1

   * - Site
     - Fault classes
     - Largest resistance with a fault
   * - q to qb
     - no store, weak read of the stateless cell
     - 10 kohm
   * - q to vdd
     - stuck-at 1
     - 1 kohm
   * - q to vss
     - stuck-at 0
     - 10 kohm
   * - bl to vss
     - read destructive, weak read, on the bridged cell and on other rows
     - 10 kohm
   * - wordline to bl
     - transition fault down (1 kohm), read destructive and weak read on other rows
     - 10 kohm

Figures
-------

The figures below are drawn by ``make plots`` on commit 8a7f168 (tools/datasheet_plots.py) from
runs of the sign-off's own benches: read_fast and read_lv at tt over supply and temperature, and rnm
and hold at every corner without mismatch. All are schematic periphery with the extracted array or
cell. The two access plots are of the circuit before the replica redesign and before the column
strip was drawn, and were not drawn again; the read access at tt, 25 C is now 1.835 ns in fast mode
and 2.571 ns in low-voltage mode (the timing table). The cells did not change, so the butterflies
stand. The layout pictures (the bitcell, the array, one data column and the array with its column
strip) are drawn from the GDS by tools/plot_layout.py.

.. image:: img/access_fast.png

.. image:: img/access_lv.png

.. image:: img/butterfly_read.png

.. image:: img/butterfly_hold.png

.. image:: img/bitcell.png

.. image:: img/array.png

.. image:: img/column.png

.. image:: img/bank_core.png

Not covered
-----------

- Only the column periphery is drawn. The registers, decoder, control block and isolation driver,
  and the wires that join them to the array and the strip, are schematics with estimated wire loads,
  so the macro has no total area. The array and the strip are extracted apart and joined by the
  netlist, so the 1 um bitline bridges between them and any coupling across the gap are not
  simulated.
- Noise is not simulated, as ngspice's devices are silent in transient. The margins stand for it.
- Mismatch is simulated in the cell benches, the sense amplifier's bench and the far column
  benches. The whole macro runs under mismatch only in ``make montecarlo`` (pattern_fast at ff and
  sf, 6 samples each, doc/notes/start_state_under_mismatch.rst), outside the sign-off. A sample of far_cell_fast or far_cell_lv draws mismatch on every
  device of its column slice, the registers, decoder, control block, replica wordline drivers and
  replica cells included. The two sample decks of ``signoff sim signoff/obeline_bank.toml
  far_cell_fast --corner ss --samples 2`` on commit 388ff87 were read. They set MC_MM_SWITCH = 1
  with the kit's continuous models and a seed of their own, and every device of the slice, the
  extracted cells' included, is the kit's nfet_01v8 or pfet_01v8. far_cell_lv includes the same
  slice, and its decks were not read. The replica wordline path, the lead and the detector are
  therefore under mismatch in the far_cell_mismatch rows at ss, sf and ff.
- Setup and hold were found at ss (-40 C) and ff, setup also at ss and sf at 125 C and hold at fs
  (-40 C), in steps of 0.05 ns (fast mode) and 0.05 to 0.2 ns (low-voltage mode), with every input
  switching together. Setup was not run at fs, hold not at ss or sf at 125 C, and neither at tt.
  Each was measured with the other time near a whole clock period. An input valid only from the
  setup time before an edge to the hold time after it fails at ss, -40 C in both modes, and no
  combined window was measured.
- The bridge study covers one cell of one column at one corner, sites on q's side only, and no
  bridge between cells of two columns.
- The controller's layout was routed and checked for routing DRC and antennas. It had no
  front-end DRC and no LVS.
