.subckt obeline_bank clk ce we lv a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* predecode ahead of the registers
xpre0 a0 a1 pa0 pa1 pa2 pa3 vdd vss predecoder
xpre1 a2 a3 pa4 pa5 pa6 pa7 vdd vss predecoder

* ce register, clocked on every edge
xrce ce clkb ce_r ce_rb vdd vss dff

* address and we registers, clocked only when ce is high
xcga clkb ce vdd aclkn aclkp vdd vss clock_gate wire=6f
xrp0 pa0 aclkn aclkp pr0 vdd vss dff_bank wn=1.0 wp=2.0
xrp1 pa1 aclkn aclkp pr1 vdd vss dff_bank wn=1.0 wp=2.0
xrp2 pa2 aclkn aclkp pr2 vdd vss dff_bank wn=1.0 wp=2.0
xrp3 pa3 aclkn aclkp pr3 vdd vss dff_bank wn=1.0 wp=2.0
xrp4 pa4 aclkn aclkp pr4 vdd vss dff_bank wn=1.0 wp=2.0
xrp5 pa5 aclkn aclkp pr5 vdd vss dff_bank wn=1.0 wp=2.0
xrp6 pa6 aclkn aclkp pr6 vdd vss dff_bank wn=1.0 wp=2.0
xrp7 pa7 aclkn aclkp pr7 vdd vss dff_bank wn=1.0 wp=2.0
xrwe we aclkn aclkp we_r vdd vss dff_bank wn=1.0 wp=2.0

* data registers, clocked only on writes
xcg clkb ce we dclkn dclkp vdd vss clock_gate
xrd0 d0 dclkn dclkp dr0 vdd vss dff_bank
xrd1 d1 dclkn dclkp dr1 vdd vss dff_bank
xrd2 d2 dclkn dclkp dr2 vdd vss dff_bank
xrd3 d3 dclkn dclkp dr3 vdd vss dff_bank
xrd4 d4 dclkn dclkp dr4 vdd vss dff_bank
xrd5 d5 dclkn dclkp dr5 vdd vss dff_bank
xrd6 d6 dclkn dclkp dr6 vdd vss dff_bank
xrd7 d7 dclkn dclkp dr7 vdd vss dff_bank
xrd8 d8 dclkn dclkp dr8 vdd vss dff_bank
xrd9 d9 dclkn dclkp dr9 vdd vss dff_bank
xrd10 d10 dclkn dclkp dr10 vdd vss dff_bank
xrd11 d11 dclkn dclkp dr11 vdd vss dff_bank
xrd12 d12 dclkn dclkp dr12 vdd vss dff_bank
xrd13 d13 dclkn dclkp dr13 vdd vss dff_bank
xrd14 d14 dclkn dclkp dr14 vdd vss dff_bank
xrd15 d15 dclkn dclkp dr15 vdd vss dff_bank

* timing, decoder and array
xctl clk ce_r we_r lv rbl done clkb wlen rwla rwlb preb wenb sae vdd vss control
xdec pr0 pr1 pr2 pr3 pr4 pr5 pr6 pr7 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rbl rwla rwlb vdd vss array

* isolation, and the column strip: 16 columns and the timing column, whose done ends each read
xiso sae we_r ce_r isolate vdd vss isolation_driver
xstrip bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 preb wenb isolate sae done vdd vss column_strip

* top-level wires: clock to the ce register and the two clock gates, and the decoder's and timing
* column's feeds; the enables across the columns are the strip's own drawn rails
cclkb clkb vss 6f
cwlen wlen vss 3f
cdone done vss 2f
.ends obeline_bank
