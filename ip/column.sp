.subckt column bl blb d preb wen sae q done vdd vss
.ends column
