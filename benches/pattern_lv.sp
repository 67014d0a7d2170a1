obeline_bank checkerboard pattern, low-voltage mode at vlv, 50 MHz
.include ip/obeline_bank.sp
.include benches/stimulus/pattern_lv.sp
.param vsup={vlv}
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xbank.bl15) v(xbank.blb15) v(xbank.sae) v(xbank.wl15) i(vsupply)
.tran 10p 620n 0 200p uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pattern_lv.data v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xbank.bl15) v(xbank.blb15) v(xbank.sae) v(xbank.wl15) i(vsupply)
.endc
.end
