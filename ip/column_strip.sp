.subckt column_strip bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 preb wenb isolate sae done vdd vss
xtim rbl isolate sae done vdd vss timing_column
xcol0 bl0 blb0 d0 preb wenb isolate sae q0 vdd vss column
xcol1 bl1 blb1 d1 preb wenb isolate sae q1 vdd vss column
xcol2 bl2 blb2 d2 preb wenb isolate sae q2 vdd vss column
xcol3 bl3 blb3 d3 preb wenb isolate sae q3 vdd vss column
xcol4 bl4 blb4 d4 preb wenb isolate sae q4 vdd vss column
xcol5 bl5 blb5 d5 preb wenb isolate sae q5 vdd vss column
xcol6 bl6 blb6 d6 preb wenb isolate sae q6 vdd vss column
xcol7 bl7 blb7 d7 preb wenb isolate sae q7 vdd vss column
xcol8 bl8 blb8 d8 preb wenb isolate sae q8 vdd vss column
xcol9 bl9 blb9 d9 preb wenb isolate sae q9 vdd vss column
xcol10 bl10 blb10 d10 preb wenb isolate sae q10 vdd vss column
xcol11 bl11 blb11 d11 preb wenb isolate sae q11 vdd vss column
xcol12 bl12 blb12 d12 preb wenb isolate sae q12 vdd vss column
xcol13 bl13 blb13 d13 preb wenb isolate sae q13 vdd vss column
xcol14 bl14 blb14 d14 preb wenb isolate sae q14 vdd vss column
xcol15 bl15 blb15 d15 preb wenb isolate sae q15 vdd vss column
.ends column_strip
