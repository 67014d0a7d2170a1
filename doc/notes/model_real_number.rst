Real-number model
=================

Design
------

model/obeline_bank_model.sv has the macro's ports and a 16 by 16 array ``mem``. A write stores d at
the rising edge of clk. A read samples ``mem[a]`` at the edge, and q takes that value one access
time later, the access time of the mode that lv selects at the edge. q holds otherwise. The access
time is composed from the stages of the read path:

==========================  ====================================================================
Term                        Equation
==========================  ====================================================================
replica, rwla to detector   t_rbl = T_WL_RISE / 2 + C_BL x DV_DET / (K x I_REP) + T_DET
wordline to sae             t_wl_sae = t_rbl - T_RWL_LEAD + T_DET_SAE
differential at sae         dv = min(I_CELL x (t_wl_sae - T_WL_RISE / 2) / C_BL, VSUP)
clock to q                  t_access = T_CLK_WL + t_wl_sae + T_SAE_Q
==========================  ====================================================================

The replica cells and the far cell are taken to conduct their full read current from half a
wordline rise (50% to 90%) after the wordline's midpoint. rbl is taken to carry the load of a data
bitline, as the architecture asks, so the replica discharge uses the data bitline's capacitance.
K is 8 in fast mode (four cells on rwla and four on rwlb) and 4 in low-voltage mode (rwla alone).
Both modes use the same equations, because the detector drives sae through the same nand2 and
driver in either mode. Each parameter has a fast-mode and a low-voltage value (suffix _FAST or
_LV), and every one can be set at instantiation. The defaults are the plan's budget at ss and the
lowest supply of each mode (2.95 ns and 5.5 ns), with T_DET_SAE taking what the replica leaves of
the wordline-to-sae budget (0.60 ns and 1.5 ns).

Parameter extraction
--------------------

The model bench (``model``, obeline/model.py) runs the far column slice of the far_cell benches
(the last data column with its 16 bitcells, the replica column, the control, the row decoder,
the registers, and the loads of the other 15 columns) in each mode, fast mode at the corner's vdd
and low-voltage mode at its vlv. Two probe cells in the same run, a data cell holding 0 and a
replica cell, have their wordline and bitlines held at the supply, and give the read currents.
All timing comes from the read of word 15 after word 14.

The slice's wordlines first carried the wire estimate of the schematic array, 5 fF each, while
the extracted array gives 31.2 fF on wl15 and on each replica wordline (the sum of its capacitors
on the net). With the estimate alone the slice raised wl15 0.17 ns earlier than the macro in
low-voltage mode at ss, and the model was 6.35% faster than the macro there. The slice now carries
the extracted array's wire load less that of its own drawn cells (29.4 fF on each wordline, and
8.1 fF on each replica wordline, of whose 14.9 fF its four drawn replica cells hold the rest), and
its bitlines carry no estimate, because its 16 drawn cells
already hold more than the array's 5.8 fF. The bench still reads the array's capacitors from the
corner's netlist and adds to wl14, wl15, rwla and rwlb whatever the slice's load and its drawn
cells leave out (under 0.3 fF at tt), so that a changed drawing reaches the model.

============  ===================================================================================
Parameter     Measurement in the slice
============  ===================================================================================
T_CLK_WL      clk at 50% to wl15 at 50%
T_WL_RISE     wl15 from 50% to 90% of the supply
T_RWL_LEAD    rwla at 50% ahead of wl15 at 50% (positive when rwla leads)
I_CELL        current of the data probe cell, bitline at the supply
I_REP         current of the replica probe cell
C_BL          I_CELL over the steepest fall of bl
DV_DET        fall of rbl where it meets the detector's rising output (the trip)
T_DET         trip to the detector output at 50%
T_DET_SAE     detector output at 50% to sae at 50%
T_SAE_Q       sae at 50% to q at 50% into 10 fF, the slower of a falling and a rising q
============  ===================================================================================

The model then runs in Icarus (model/obeline_bank_model_tb.sv) with those parameters: words 15 and
14 are written with complementary data and read alternately in fast mode at 100 MHz, then in
low-voltage mode at 50 MHz after a cycle with ce low. The bench times the model's q from the clock
edge, and runs read_fast and read_lv of the whole macro (periphery schematic, array extracted) at
the same corner from a power-up start. access_err_pct is the larger of the two modes'
errors, each the magnitude of (model - transistor) / transistor.

Result
------

``signoff sim signoff/obeline_bank.toml model --corner CORNER``, one run per corner, with the
slice's first wire estimate and the bench adding the array's excess (26.2 fF) to each rising
wordline, which is the load that the slice now carries to within the 1.7 fF of its one drawn
cell. The sign-off's own figures are in the results table of the README. The model's parameters come from the slice (periphery schematic, bitcells
extracted, wordline wires from the extracted array), the transistor access from the macro
(periphery schematic, array extracted). Fast mode runs at the corner's vdd and low-voltage mode at
its vlv.

======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ========
Corner  Model fast  Macro fast  Model lv    Macro lv    Error       dv model    dv slice    CPU time
        (ns)        (ns)        (ns)        (ns)        (%)         fast (%)    fast (%)
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ========
tt      1.655       1.630       3.143       3.123       1.52        14.56       21.40       261 s
ss      2.501       2.457       4.892       5.001       2.17        18.05       25.05       247 s
ff      1.310       1.266       2.310       2.238       3.49        14.74       21.52       276 s
sf      1.985       1.932       3.469       3.454       2.74        13.76       21.13       270 s
fs      1.944       1.977       3.720       3.873       3.94        16.38       22.62       262 s
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ========

The model's differential in low-voltage mode is the whole supply at every corner, as the slice's
is (96.4% to 100.2%). The CPU time is that of the whole bench on one core, of which the two macro
reads take about 200 s and the two slice runs about 25 s.

The model's differential in fast mode reads about 7 points below the slice's own. The slice's far
bitline falls by the model's law: with its measured wordline-to-sae time in place of the model's,
the equation gives 21.8% against the slice's 21.77% at tt before the wordline loads were added.
The replica does not. rbl falls at about 13 V/ns at tt, where four cells of 187 uA on the data
bitline's 27 fF would give 28 V/ns, so the replica fires about 20 ps later than its equation, and
the far bitline falls 6.9 V/ns in that time. The access time moves by little more than those 20 ps.

Planted fault
-------------

The fault sense_enable_driver_undersized leaves the sae driver at 0.84/1.68 um in place of 8/16
um (5.5/11 um since the supply current was brought under its limit; the table is of the earlier
driver). The project row model_sense_window (the model's differential in fast mode at tt, at most 50%)
fails with it, and is met without it:

=========  ====================  ==========  ==========  ==========
Tree       dv_model_fast_pct     Model fast  Macro fast  Error
=========  ====================  ==========  ==========  ==========
as built   14.56                 1.655 ns    1.630 ns    1.52%
patched    90.34                 1.968 ns    1.919 ns    2.58%
=========  ====================  ==========  ==========  ==========

The patched run is ``signoff sim signoff/obeline_bank.toml model --corner tt`` on a copy of the
project with the patch applied. T_DET_SAE went from 0.130 ns to 0.375 ns in fast mode, and the
slice's own differential from 21.40% to 84.85%. The model follows the macro with the fault, so
model_access stays met.

Later change
------------

The low-voltage stretch chain (detector output to swn, then a nand3 into the sae driver) was
removed, and the replica cells were doubled to four on rwla and four on rwlb. The redesigned
replica's own cell count now sets the stretch: lv holds rwlb low, so rbl discharges through half the
cells in low-voltage mode. The model lost T_STRETCH, K went from 4 to 8 in fast mode and from 2 to 4
in low-voltage mode, and both modes take T_DET_SAE from the detector output to sae. The replica
wordlines now start from go_early through copies of the row path and lead the data wordline, so
T_RWL_LEAD is positive. The Result and Planted fault tables above were made before this change.

``signoff sim signoff/obeline_bank.toml model --corner CORNER --out build/NAME`` at commit 1b2065c,
model parameters from the slice (periphery schematic, bitcells extracted, wordline wires from the
extracted array), transistor access from the macro (periphery schematic, array extracted):

======  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner  Model fast  Macro fast  Model lv    Macro lv    Error       dv model    dv slice
        (ns)        (ns)        (ns)        (ns)        (%)         fast (%)    fast (%)
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt      1.826       1.802       2.451       2.447       1.35        29.58       30.83
ss      2.772       2.726       3.767       3.932       4.19        35.85       38.63
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The measured lead is 0.126 ns (fast) and 0.161 ns (low-voltage) at tt, and 0.170 ns and 0.251 ns
at ss. rwla rises like wl15 (50% to 90% within 7 ps of it), so T_WL_RISE taken from wl15 holds for
the replica. The replica's discharge term is now shorter than half the wordline rise (20 ps
against 75 ps in fast mode at tt), so rbl reaches the detector's trip while rwla is still rising,
and the cells do not reach the full current that the equation assumes before the trip. At its
steepest rbl falls at 28% to 47% of K x I_REP / C_BL (rbl's own capacitance was not measured apart
from the data bitline's). The model's wordline-to-sae time differs from the slice's by up to 41 ps.

======  ====  ==============  ==============  ==========  ==========
Corner  Mode  t_wl_sae model  t_wl_sae slice  dv model    dv slice
                (ns)            (ns)            (%)         (%)
======  ====  ==============  ==============  ==========  ==========
tt      fast  0.138           0.117           29.58       30.83
tt      lv    0.217           0.229           43.07       50.47
ss      fast  0.209           0.215           35.85       38.63
ss      lv    0.291           0.331           38.52       43.43
======  ====  ==============  ==============  ==========  ==========

At ss in low-voltage mode most of the access error lies between the slice and the macro, because the
slice's own clock to q is 3.748 ns against the macro's 3.932 ns, and the model gives 3.767 ns.
