.subckt control clk ce_r we_r lv rbl done clkb wlen rwla rwlb preb wen sae vdd vss
.ends control
