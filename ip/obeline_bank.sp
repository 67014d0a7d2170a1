.subckt obeline_bank clk ce we lv a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* predecode ahead of the registers
xpre0 a0 a1 pa0 pa1 pa2 pa3 vdd vss predecoder
xpre1 a2 a3 pa4 pa5 pa6 pa7 vdd vss predecoder

* input registers
xrp0 pa0 clkb pr0 prb0 vdd vss dff
xrp1 pa1 clkb pr1 prb1 vdd vss dff
xrp2 pa2 clkb pr2 prb2 vdd vss dff
xrp3 pa3 clkb pr3 prb3 vdd vss dff
xrp4 pa4 clkb pr4 prb4 vdd vss dff
xrp5 pa5 clkb pr5 prb5 vdd vss dff
xrp6 pa6 clkb pr6 prb6 vdd vss dff
xrp7 pa7 clkb pr7 prb7 vdd vss dff
xrce ce clkb ce_r ce_rb vdd vss dff
xrwe we clkb we_r we_rb vdd vss dff

* data registers clock only on writes
xcg clkb we gclk vdd vss clock_gate
xrd0 d0 gclk dr0 drb0 vdd vss dff
xrd1 d1 gclk dr1 drb1 vdd vss dff
xrd2 d2 gclk dr2 drb2 vdd vss dff
xrd3 d3 gclk dr3 drb3 vdd vss dff
xrd4 d4 gclk dr4 drb4 vdd vss dff
xrd5 d5 gclk dr5 drb5 vdd vss dff
xrd6 d6 gclk dr6 drb6 vdd vss dff
xrd7 d7 gclk dr7 drb7 vdd vss dff
xrd8 d8 gclk dr8 drb8 vdd vss dff
xrd9 d9 gclk dr9 drb9 vdd vss dff
xrd10 d10 gclk dr10 drb10 vdd vss dff
xrd11 d11 gclk dr11 drb11 vdd vss dff
xrd12 d12 gclk dr12 drb12 vdd vss dff
xrd13 d13 gclk dr13 drb13 vdd vss dff
xrd14 d14 gclk dr14 drb14 vdd vss dff
xrd15 d15 gclk dr15 drb15 vdd vss dff

* timing, decoder and array
xctl clk ce_r we_r lv rbl done clkb wlen rwla rwlb preb wen sae vdd vss control
xdec pr0 pr1 pr2 pr3 pr4 pr5 pr6 pr7 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rbl rwla rwlb vdd vss array

* columns and completion
xcol0 bl0 blb0 dr0 preb wen sae q0 done0 vdd vss column
xcol1 bl1 blb1 dr1 preb wen sae q1 done1 vdd vss column
xcol2 bl2 blb2 dr2 preb wen sae q2 done2 vdd vss column
xcol3 bl3 blb3 dr3 preb wen sae q3 done3 vdd vss column
xcol4 bl4 blb4 dr4 preb wen sae q4 done4 vdd vss column
xcol5 bl5 blb5 dr5 preb wen sae q5 done5 vdd vss column
xcol6 bl6 blb6 dr6 preb wen sae q6 done6 vdd vss column
xcol7 bl7 blb7 dr7 preb wen sae q7 done7 vdd vss column
xcol8 bl8 blb8 dr8 preb wen sae q8 done8 vdd vss column
xcol9 bl9 blb9 dr9 preb wen sae q9 done9 vdd vss column
xcol10 bl10 blb10 dr10 preb wen sae q10 done10 vdd vss column
xcol11 bl11 blb11 dr11 preb wen sae q11 done11 vdd vss column
xcol12 bl12 blb12 dr12 preb wen sae q12 done12 vdd vss column
xcol13 bl13 blb13 dr13 preb wen sae q13 done13 vdd vss column
xcol14 bl14 blb14 dr14 preb wen sae q14 done14 vdd vss column
xcol15 bl15 blb15 dr15 preb wen sae q15 done15 vdd vss column
xcmp done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11 done12 done13 done14 done15 done vdd vss completion

* top-level wires: clock tree over 11 registers and the clock gate, enables across 16 columns
cclkb clkb vss 6f
csae sae vss 6f
cpreb preb vss 6f
cwen wen vss 6f
cwlen wlen vss 3f
cdone done vss 2f
.ends obeline_bank
