* array, extracted
.subckt array wl0 bl0 vss
R0 wl0 bl0 1k
R1 bl0 inner 1k
Cw0 wl0 vss 1e-12
Cw1 bl0 vss 0.8e-12
Cw2 wl0 bl0 2e-13
Cw3 inner vss 1e-12
.ends
