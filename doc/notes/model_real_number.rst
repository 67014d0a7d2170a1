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
replica, rwla to detector   t_rbl = T_WL_RISE / 2 + C_RBL x DV_DET / (K x I_REP) + T_DET
wordline to sae             t_wl_sae = t_rbl - T_RWL_LEAD + T_DET_SAE
differential at sae         dv = min(I_CELL x (t_wl_sae - T_WL_RISE / 2) / C_BL, VSUP)
clock to q                  t_access = T_CLK_WL + t_wl_sae + T_SAE_Q
==========================  ====================================================================

The replica cells and the far cell are taken to conduct their full read current from half a
wordline rise (50% to 90%) after the wordline's midpoint. rbl carries two and a half bitlines of
load more than a data bitline (about 40 fF, the held-off drains and wire in the control block), so
the replica discharge takes rbl's own capacitance C_RBL and the far bitline takes C_BL. K is 4 in
fast mode (two cells on rwla and two on rwlb) and 2 in low-voltage mode (rwla alone). The replica
wordlines start from toggled, and the data wordline from go, which follows toggled through go's
nand2 and copies of the detector, the sense enable gate and its driver. T_RWL_LEAD is that lead.
It is built to cancel T_DET and T_DET_SAE, so that the window between the data wordline and sae is
rbl's own fall. Both modes use the same equations, because sae is the driver of
nand2(det, read) in either mode.

Each parameter has a fast-mode and a low-voltage value (suffix _FAST or _LV), and every one can be
set at instantiation. The defaults are the plan's budget at ss and the lowest supply of each mode
(2.95 ns and 5.5 ns). T_CLK_WL, T_SAE_Q and the wordline-to-sae total (0.60 ns and 1.5 ns) are the
budget's numbers. The replica's defaults (C_RBL of 70 fF, a trip at about half the supply) are
estimates, the lead is left at zero, and T_DET_SAE takes what the replica leaves of the
wordline-to-sae budget (0.36 ns and 0.93 ns).

Parameter extraction
--------------------

The model bench (``model``, obeline/model.py) runs the far column slice of the far_cell benches
(the last data column with its 16 bitcells, the replica column, the control, the row decoder,
the registers, and the loads of the other 15 columns) in each mode, fast mode at the corner's vdd
and low-voltage mode at its vlv. Two probe cells in the same run, a data cell holding 0 and a
replica cell, have their wordline and bitlines held at the supply, and give the read currents.
All timing comes from the read of word 15 after word 14.

The slice's wordlines first carried the wire estimate of the schematic array, 5 fF each, while
the extracted array then gave 31.2 fF on wl15 and on each replica wordline (the sum of its capacitors
on the net). With the estimate alone the slice raised wl15 0.17 ns earlier than the macro in
low-voltage mode at ss, and the model was 6.35% faster than the macro there. The slice now carries
the extracted array's wire load less that of its own drawn cells (29.4 fF on each wordline, and
4.2 fF on each replica wordline, of whose 7.6 fF its two drawn replica cells hold the rest), and
its bitlines carry no estimate, because its 16 drawn cells already hold more than the array's
5.8 fF. The bench still reads the array's capacitors from the corner's netlist and adds to wl14,
wl15, rwla and rwlb whatever the slice's load and its drawn cells leave out (0.21 fF or less at
tt), so that a changed drawing reaches the model.

============  ===================================================================================
Parameter     Measurement in the slice
============  ===================================================================================
T_CLK_WL      clk at 50% to wl15 at 50%
T_WL_RISE     wl15 from 50% to 90% of the supply
T_RWL_LEAD    rwla at 50% ahead of wl15 at 50% (positive when rwla leads)
I_CELL        current of the data probe cell, bitline at the supply
I_REP         current of the replica probe cell
C_BL          I_CELL over the steepest fall of bl
K             replica cells on the rising replica wordlines (4 fast, 2 low-voltage), as drawn
C_RBL         K x I_REP over the steepest fall of rbl between rwla at 50% and det at 50%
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
errors, each the magnitude of (model - transistor) / transistor. The bench fails when the model's
differential in either mode is at or below zero, because sae would then rise before the far cell
conducts and the read would fail.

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

The replica was redesigned at commit fb81466. It has two replica cells on rwla and two on rwlb
(rows 0 to 3 of the replica column), so K is 4 in fast mode and 2 in low-voltage mode. rbl carries
two and a half bitlines of added load, the detector is balanced (1.0/2.8 um) and trips near half the
supply, and the replica wordlines start from toggled while the data wordline starts from go, behind
the lead of go's nand2 and copies of the detector, the sense enable gate and its driver. The
stretch chain is gone, and sae is the driver of nand2(det, read) in both modes. The model gained
C_RBL, and the bench counts two drawn cells on each replica wordline. The Result and Planted fault
tables above were made before this change.

``signoff sim signoff/obeline_bank.toml model --corner CORNER --out build/NAME`` at commit d9ab031,
model parameters from the slice (periphery schematic, bitcells extracted, wordline wires from the
extracted array), transistor access from the macro (periphery schematic, array extracted), fast mode
at the corner's vdd and low-voltage mode at its vlv:

======  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner  Model fast  Macro fast  Model lv    Macro lv    Error       dv model    dv slice
        (ns)        (ns)        (ns)        (ns)        (%)         fast (%)    fast (%)
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt      1.871       1.816       2.572       2.581       3.03        26.60       23.65
ss      2.810       2.777       4.044       4.152       2.61        27.60       26.92
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========

Each run took about 210 s on one core. The slice's own clock to q is 1.834 ns and 2.552 ns at tt and
2.789 ns and 4.049 ns at ss, within 2.5% of the macro in every case.

The replica's parts, from the same runs (t_rbl from rwla at 50% to det at 50%):

======  ====  ========  ========  ==========  ==========  ==========  ==========  ==========  ========
Corner  Mode  C_BL      C_RBL     t_rbl       t_rbl       T_RWL_LEAD  t_wl_sae    t_wl_sae    dv slice
                                  model       slice                   model       slice
              (fF)      (fF)      (ns)        (ns)        (ns)        (ns)        (ns)        (%)
======  ====  ========  ========  ==========  ==========  ==========  ==========  ==========  ========
tt      fast  22.0      80.4      0.238       0.203       0.248       0.131       0.096       23.65
tt      lv    25.5      66.7      0.426       0.419       0.353       0.275       0.268       62.54
ss      fast  23.8      83.5      0.353       0.340       0.366       0.186       0.173       26.92
ss      lv    24.4      68.8      0.645       0.686       0.503       0.425       0.466       77.78
======  ====  ========  ========  ==========  ==========  ==========  ==========  ==========  ========

The model's low-voltage differential is 57.55% at tt and 73.87% at ss.

C_RBL is an effective capacitance. The measured C_BL plus the control block's added load of about
40 fF gives 62 fF to 66 fF, while the steepest fall of rbl gives 67 fF to 84 fF. rbl falls fastest
while rwla is still below the supply (1.60 V of 1.80 V in fast mode at tt) and rbl is near half the
supply, so the cells carry less than their probe current. The slice deck's maximum step of 100 ps
also leaves the samples of rbl's fall about 50 ps apart (fast mode at tt), which flattens the
steepest slope.

With those values the equation holds t_rbl to within 7 ps in low-voltage mode at tt and 13 ps in
fast mode at ss. In fast mode at tt it is 35 ps long, because rbl's fall, extended back from the
trip at its steepest slope, starts 40 ps after rwla's midpoint rather than the assumed 75 ps (half
the wordline rise). In low-voltage mode at ss it is 41 ps short. The lead exceeds T_DET +
T_DET_SAE by 82 ps to 152 ps, so sae rises sooner after the data wordline than rbl's fall alone
would set.

DV_DET is 70% to 81% of the supply. rbl meets the rising det well below the balanced detector's
static trip, because det lags a fast rbl, so DV_DET holds part of the detector's delay and T_DET
(24 ps to 69 ps) the rest.

The replica was changed again after these runs (the note on the replica that follows the far cell):
toggled's nand and the replica enable driver were widened, the lead's first stages too, the phase
latch takes the dummy phase two gates later, and the far column slice gives its wordline load the
access devices' own potentials and starts its registers 0.4 V apart. The model's equations did not
change. The model bench's figures at tt on that circuit are in the datasheet (sign-off run of
commit 19e3768); model_access was 1.23% to 4.29% over the five corners in that run.
