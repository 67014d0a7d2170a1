obeline_bank power-up with no start state, clock running, then four words written and read
.include ip/obeline_bank.sp
.include benches/stimulus/power_up.sp
.param vsup={vdd}
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xbank.bl15) v(xbank.blb15) v(xbank.sae) v(xbank.wl15) i(vsupply)
.tran 10p 180n 0 100p uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata power_up.data v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xbank.bl15) v(xbank.blb15) v(xbank.sae) v(xbank.wl15) i(vsupply)
.endc
.end
