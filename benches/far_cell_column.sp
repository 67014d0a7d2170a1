* far column slice: the last data column, the replica column, the control and the row decoder
* loads of the other 15 columns stand in as gate loads of the same total width

* registers and clock gates, which load clkb as in the macro
xrce ce clkb ce_r ce_rb vdd vss dff
xcga clkb ce vdd aclkn aclkp vdd vss clock_gate wire=6f
xrp0 vss aclkn aclkp p0_r vdd vss dff_bank wn=1.0 wp=2.0
xrp1 vss aclkn aclkp p1_r vdd vss dff_bank wn=1.0 wp=2.0
xrp2 p2 aclkn aclkp p2_r vdd vss dff_bank wn=1.0 wp=2.0
xrp3 p3 aclkn aclkp p3_r vdd vss dff_bank wn=1.0 wp=2.0
xrp4 vss aclkn aclkp p4_r vdd vss dff_bank wn=1.0 wp=2.0
xrp5 vss aclkn aclkp p5_r vdd vss dff_bank wn=1.0 wp=2.0
xrp6 vss aclkn aclkp p6_r vdd vss dff_bank wn=1.0 wp=2.0
xrp7 p7 aclkn aclkp p7_r vdd vss dff_bank wn=1.0 wp=2.0
xrwe we aclkn aclkp we_r vdd vss dff_bank wn=1.0 wp=2.0
xcg clkb ce we dclkn dclkp vdd vss clock_gate

* control and decoder
xctl clk ce_r we_r lv rbl done clkb wlen rwla rwlb preb wenb sae vdd vss control
xdec p0_r p1_r p2_r p3_r p4_r p5_r p6_r p7_r wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* data column
xbot bl blb vdd vss edge_cell
xr0 bl blb wl0 vdd vss bitcell
xr1 bl blb wl1 vdd vss bitcell
xr2 bl blb wl2 vdd vss bitcell
xr3 bl blb wl3 vdd vss bitcell
xr4 bl blb wl4 vdd vss bitcell
xr5 bl blb wl5 vdd vss bitcell
xr6 bl blb wl6 vdd vss bitcell
xr7 bl blb wl7 vdd vss bitcell
xr8 bl blb wl8 vdd vss bitcell
xr9 bl blb wl9 vdd vss bitcell
xr10 bl blb wl10 vdd vss bitcell
xr11 bl blb wl11 vdd vss bitcell
xr12 bl blb wl12 vdd vss bitcell
xr13 bl blb wl13 vdd vss bitcell
xr14 bl blb wl14 vdd vss bitcell
* row 15, the far cell, is placed by each deck
xtop bl blb vdd vss edge_cell
xiso sae we_r ce_r isolate vdd vss isolation_driver
xtim rbl isolate sae done vdd vss timing_column
xcol bl blb vss preb wenb isolate sae q vdd vss column

* replica column
xrepbot rbl vdd vdd vss edge_cell
xrep0 rbl rwla vdd vss replica_cell
xrep1 rbl rwla vdd vss replica_cell
xrep2 rbl rwlb vdd vss replica_cell
xrep3 rbl rwlb vdd vss replica_cell
xrep4 rbl vss vdd vss replica_cell
xrep5 rbl vss vdd vss replica_cell
xrep6 rbl vss vdd vss replica_cell
xrep7 rbl vss vdd vss replica_cell
xrep8 rbl vss vdd vss replica_cell
xrep9 rbl vss vdd vss replica_cell
xrep10 rbl vss vdd vss replica_cell
xrep11 rbl vss vdd vss replica_cell
xrep12 rbl vss vdd vss replica_cell
xrep13 rbl vss vdd vss replica_cell
xrep14 rbl vss vdd vss replica_cell
xrep15 rbl vss vdd vss replica_cell
xreptop rbl vdd vdd vss edge_cell

* access gates of the other 15 columns on the two wordlines that rise, each cell's one at 0 and one
* at the supply
xwl14load_low vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=8.25 l=0.15 ad=2.3925 as=2.3925 pd=17.09 ps=17.09 $ the 15 access gates beside a node at 0
xwl14load_high vdd wl14 vdd vss sky130_fd_pr__nfet_01v8 w=8.25 l=0.15 ad=2.3925 as=2.3925 pd=17.09 ps=17.09 $ the 15 beside a node and a bitline at the supply, which stay off
xwl15load_low vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=8.25 l=0.15 ad=2.3925 as=2.3925 pd=17.09 ps=17.09 $ the 15 access gates beside a node at 0
xwl15load_high vdd wl15 vdd vss sky130_fd_pr__nfet_01v8 w=8.25 l=0.15 ad=2.3925 as=2.3925 pd=17.09 ps=17.09 $ the 15 beside a node and a bitline at the supply, which stay off

* enable loads of the other 15 columns
xsaeload_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=34.2 l=0.15 ad=9.918 as=9.918 pd=69.0 ps=69.0 $ latch foot and output stacks, 2.28 um a column
xsaeload_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ output pull-ups, 0.84 um a column
xprebload vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ two pull-ups, 0.84 um a column
xwenbload_p vdd wenb vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ write driver enable pull-ups, 0.84 um a column
xwenbload_n vss wenb vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ write driver nor pull-downs, 0.84 um a column
xisoload_p vdd isolate vdd vdd sky130_fd_pr__pfet_01v8 w=15.0 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two isolation devices, 1.0 um a column

* wires of the extracted array (capacitance only) less those of the slice's own drawn cells: 31.2 fF on
* every wordline and 7.6 fF on each replica wordline against 1.74 fF for a drawn bitcell and 1.69 fF
* for a replica cell; the 16 drawn cells and 2 edge cells on each bitline already carry more than the
* array's 5.8 fF
crwla rwla vss 4.2f
crwlb rwlb vss 4.2f
cwl0 wl0 vss 29.4f
cwl1 wl1 vss 29.4f
cwl2 wl2 vss 29.4f
cwl3 wl3 vss 29.4f
cwl4 wl4 vss 29.4f
cwl5 wl5 vss 29.4f
cwl6 wl6 vss 29.4f
cwl7 wl7 vss 29.4f
cwl8 wl8 vss 29.4f
cwl9 wl9 vss 29.4f
cwl10 wl10 vss 29.4f
cwl11 wl11 vss 29.4f
cwl12 wl12 vss 29.4f
cwl13 wl13 vss 29.4f
cwl14 wl14 vss 29.4f
cwl15 wl15 vss 29.4f

* rails of the extracted column strip less the slice's own drawn column and timing column: 32.8, 25.1,
* 30.8 and 23.1 fF on sae, preb, wenb and isolate in the strip
csae sae vss 29.0f
cpreb preb vss 23.8f
cwenb wenb vss 29.2f
cisolate isolate vss 20.4f

* top-level wires as in the macro
cwlen wlen vss 3f
cdone done vss 2f
cclkb clkb vss 6f
