Resistive-bridge study
======================

One bitcell of the last data column carries a resistive bridge, and the column is written and read
in low-voltage mode until every fault class that the bridge causes is known. The study records the
largest bridge resistance that gives each class and whether the March C- controller catches the
result. It gates nothing.

Column and corner
-----------------

The column is the slice of the far column bench (Far column bench, Design), simulated on schematic
netlists throughout, with the array's cells as their SPICE subcircuits rather than their
extraction. study/bridge.py derives it at run time from the bench's column slice and changes four
things:

=====================================  =================================================================
Change                                 Reason
=====================================  =================================================================
all eight address registers driven     the bench reads rows 14 and 15 only, this study rows 0, 14, 15
one data register on the column's d    the bench never writes; the other 15 registers load dclk
gates of the other columns on every    the bench loads wl14 and wl15 only
wordline
row 15 as a copy of the bitcell with   the bridge needs the storage nodes; the copy is made from the
q and qb as ports                      bitcell's netlist at every run, so it follows the cell
=====================================  =================================================================

The corner is tt at 1.45 V and -40 C, the low end of the low-voltage range, with lv high and a
50 MHz clock. The supply ramps from 0 V in 2 ns, the latches and registers start from small biases,
and ce stays low for two rising edges, as in every macro bench. The kit's models come from its
combined library, section tt.

The bridged cell is row 15, the far cell of the column, whose differential the far_cell benches
hold to 10% of the supply. A bridge there meets the weakest read of the column.

Bridge sites
------------

The bridge is a plain resistor of 1 kohm, 10 kohm, 100 kohm, 1 Mohm or 10 Mohm, one site and one
value per run, plus one run without a bridge. The sites follow the defects of "Analysis of
Resistive-Bridging Defects in SRAM Core-Cells: a Comparative Study from 90nm down to 40nm
Technology Nodes" (Section II). Df1 and Df5 are named in its text. Df2, Df3 and Df4 are matched
by the classes that its Table III gives them.

========  ==================  =======================================  ===========
Site      Nets                Meaning                                  Paper
========  ==================  =======================================  ===========
q_qb      q15, qb15           between the two storage nodes            Df1
q_vdd     q15, vdd            storage node to the supply               Df2
q_vss     q15, vss            storage node to ground                   Df3
bl_vss    bl, vss             bitline to ground, next to the cell      Df4
wl_bl     wl15, bl            the cell's wordline to its bitline       Df5
========  ==================  =======================================  ===========

q is the node on bl's side of the cell. The mirror sites (qb to vdd, qb to vss, blb to vss, wl to
blb) were not run.

Operations
----------

Each run makes 31 accesses after the two power-up edges, one a cycle, and one closing edge:

====  =============================================================================================
Step  Accesses (row, data)
====  =============================================================================================
1     write 14 with 1 and 0 with 0, read both
2     write 15 with 0 (0 to 0), 1 (0 to 1), read, 1 (1 to 1), read, 0 (1 to 0), read twice
3     write 15 with 0 (0 to 0), read, 1 (0 to 1), read twice
4     two cycles with ce low, read 15 (holds 1), write 15 with 0, two cycles with ce low, read 15
5     read 14 and 0, write 14 with 0 and 0 with 1, read both, read 15
====  =============================================================================================

So the bridged cell is written up, down and to its own value from each state, read in both
states, read twice in a row and left unaccessed. Rows 0 and 14 are read in both states before and
after. The other 13 rows keep the checkerboard from power-up and are only watched.

Classification
--------------

obeline/bridge.py reads each run's waveforms and samples every cell's q and qb 0.2 ns before each
rising edge. A cell holds a value when its nodes stand at least 25% of the supply apart, and has no
state otherwise. A read's output is the column's q at the same point, and its differential is the
bitline that should stay high minus the one that should fall, when sae crosses half the supply,
toward the value that the cell held before the read (toward the expected value for a cell with no
state). A negative differential is a read of the wrong sign.

The classes are those of Table III of the paper. Deceptive read destructive faults are not a
class of that table, so a read that changes the cell counts as a read destructive fault whatever
it returns.

==========  ===================================================================================
Class       Rule
==========  ===================================================================================
SAF0, SAF1  a write of the other value fails on the bridged cell, which is never seen holding it
TF up/down  a write of 1 (0) fails on the bridged cell, which is seen holding that value elsewhere
NSF         a write leaves the bridged cell with no state, or it changes with ce low
RDF         a read changes the cell's value or leaves it with no state
IRF         a read returns the wrong value and leaves the cell's value in place
WRF         a read's differential is under 10% of the supply (the specification's sense limit)
alter       the same classes, on a row other than 15 (a failing write there is a TF alter)
CFds        a cell of a row that is not accessed changes during an access of another row
==========  ===================================================================================

Results
-------

The figures below come from ``python3 study/bridge.py --out build/bridge/run2``, run on commit
403c5eb (whose ip/ and far column slice the study used unchanged) on the schematic column, three
runs at a time of one thread each. The slice then carried the schematic array's wire estimates of
5 fF on each wordline and 7 fF on each bitline. It has since taken the extracted array's wordline
loads (29.4 fF, 27.8 fF on the replica wordlines), and the study adds the extracted array's 5.8 fF
to each bitline because its cells are schematics. The study has not been run again with these
loads. The 26 runs took 1398 s on three cores (64 minutes of CPU,
133 to 193 s a run). An earlier run of the same decks gave the same classes at every site. The
run without a bridge shows no fault, and its smallest read differential is 98.6% of the supply.

Each fault appeared at the lowest resistances and vanished above one decade. The table gives the
largest resistance at which the class appeared, so the edge lies between that value and the next
decade, where the run was clean.

======  ==========  =========================  ===================================
Site    Class       Largest resistance         Seen as
======  ==========  =========================  ===================================
q_qb    NSF         10 kohm                    both nodes at 44% of the supply
q_qb    WRF         10 kohm                    reads of the stateless cell, 0.0 to 0.2%
q_vdd   SAF1        1 kohm                     every write of 0 fails
q_vss   SAF0        10 kohm                    every write of 1 fails
bl_vss  RDF         10 kohm                    read 1 flips the cell and returns 0
bl_vss  WRF         10 kohm                    read 1 at -99%
bl_vss  RDF alter   10 kohm                    the same in rows 0 and 14
bl_vss  WRF alter   10 kohm                    the same in rows 0 and 14
wl_bl   TF down     1 kohm                     writes of 0 fail while wl15 pulls bl up
wl_bl   RDF alter   10 kohm                    reads of 1 in rows 0 and 14 flip them
wl_bl   WRF alter   10 kohm                    the same reads at -71 to -100%
======  ==========  =========================  ===================================

No IRF, no IRF alter and no CFds appeared at any site. Above the edge the column works, and the
smallest differential of the remaining runs is 43% of the supply (bl_vss and wl_bl at 100 kohm,
on reads of 1), 89.6% on the bridged cell with q_vdd at 10 kohm, and at least 91.7% everywhere at
1 Mohm. With wl_bl at 10 kohm the bridged cell still reads 0 at 51.8%, while the reads of 1 in the
other rows already fail. The q_qb bridge of 100 kohm leaves the cell with no state after the
supply ramp, and the first write sets it.

In low-voltage mode the stretched sense timing lets the bitline swing almost fully before sae.
No read therefore falls below 10% while keeping its sign, and each weak read found here is a read
of the wrong sign or of a cell with no state.

Controller verdict
------------------

study/bridge_memory.sv is a behavioural macro with the ports of the real-number model. Bit 15 of
each word follows a table made from each run: for the bridged cell and for the other rows, for
each state (0, 1, no state) and each event (read, write of 0 or 1, ce low, an access of another
row, an access of row 15), the next state and the read output that the run showed. Where a run
showed an event both with and without a fault, the faulty outcome is used. Combinations that a
run never reached behave fault-free. The bridged cell starts in the state that the run left it
in after power-up. study/bridge_march_tb.sv runs rtl/march_c.sv against it in Icarus, in
low-voltage mode, with background 0000 and a 50 MHz clock.

=======  ===========================  ===========================  ====================
Site     1 kohm                       10 kohm                      100 kohm to 10 Mohm
=======  ===========================  ===========================  ====================
q_qb     caught, word 15, element 1   caught, word 15, element 1   passes (no fault)
q_vdd    caught, word 15, element 1   passes (no fault)            passes (no fault)
q_vss    caught, word 15, element 2   caught, word 15, element 2   passes (no fault)
bl_vss   caught, word 0, element 2    caught, word 0, element 2    passes (no fault)
wl_bl    caught, word 0, element 2    caught, word 0, element 2    passes (no fault)
=======  ===========================  ===========================  ====================

The bridge-free column passes. Every case with a fault is caught, and none is missed. The bl_vss
and wl_bl bridges fail at word 0 because they spoil the reads of 1 of the whole column. March C-
would miss a weak read that still returns the right value, but no such read occurred at this
corner.

Comparison with the paper
-------------------------

Table III of the paper gives the largest resistance of each class for its 90 nm, 65 nm and 40 nm
cells, each at its own worst temperature, supply and column height (its Table IV). The 90 nm
figures, the node nearest to SKY130's, are typed in below against this study's edges.

======  ==========  =====================  ==============================
Site    Class       Paper, 90 nm (kohm)    This column (kohm)
======  ==========  =====================  ==============================
Df1     NSF         27                     10 to 100
Df1     RDF         27                     not seen
Df1     WRF         45                     10 to 100 (reads under NSF)
Df2     SAF1        7.6                    1 to 10
Df2     RDF         8.2                    not seen
Df2     WRF         12.1                   not seen
Df3     SAF0        22                     10 to 100
Df3     RDF         31                     not seen
Df3     WRF         67                     not seen
Df4     SAF0        24                     not seen (RDF 10 to 100)
Df4     IRF         10.4                   not seen
Df4     WRF         12                     10 to 100
Df5     TF          0.31                   1 to 10
Df5     IRF         0.31                   not seen
Df5     WRF         1.5                    not seen
Df5     RDF alter   16.7                   10 to 100
Df5     CFds        1.04                   not seen
Df5     WRF alter   39                     10 to 100
Df5     IRF alter   13.7                   not seen
======  ==========  =====================  ==============================

The hard faults fall in the same decades as the paper's 90 nm figures: NSF for the node-to-node
bridge, SAF1 and SAF0 for bridges to the rails, with the rail to ground reaching a decade higher
because the pull-up (0.42 um) is weaker than the pull-down (1.0 um), and the array faults of the
wordline-to-bitline bridge. The paper finds each class over a wider range at 65 nm and 40 nm, and
its widest ranges are weak reads, which extend 1.5 to 5 times past the hard faults. This column
has no such band because low-voltage mode reads with an almost full bitline swing. The bitline
bridge to ground gives read destructive faults here in place of the paper's stuck-at 0, because
the write driver overcomes the bridge on a write of 1 and the cell then loses the value on its
first read. The paper's CFds needs an aggressor on the same wordline in another column. Every
access of this macro reads or writes the whole row, so that aggressor always accesses the victim
too, and its effect shows here as RDF alter.

Not covered
-----------

- Bridges between cells of two columns (bitline to a neighbour's bitline, node to a neighbour's
  node) lie outside a one-column study.
- The mirror sites on qb and blb, and bridges in rows other than 15.
- Resistances between the decades, so each edge is known to a decade.
- Fast mode, where the differential at sense enable is 20 to 30% of the supply and weak reads
  are likely, and every corner but tt at 1.45 V and -40 C.
- Mismatch and the extracted array.
- March C- with backgrounds other than 0000.
