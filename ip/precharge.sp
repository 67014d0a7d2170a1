.subckt precharge bl blb preb vdd
.ends precharge
