* far column slice: the last data column, the replica column, the control and the row decoder
* loads of the other 15 columns stand in as gate loads of the same total width

* registers and the write clock gate, which load clkb as in the macro
xrp0 vss clkb p0_r p0_rb vdd vss dff
xrp1 vss clkb p1_r p1_rb vdd vss dff
xrp2 p2 clkb p2_r p2_rb vdd vss dff
xrp3 p3 clkb p3_r p3_rb vdd vss dff
xrp4 vss clkb p4_r p4_rb vdd vss dff
xrp5 vss clkb p5_r p5_rb vdd vss dff
xrp6 vss clkb p6_r p6_rb vdd vss dff
xrp7 p7 clkb p7_r p7_rb vdd vss dff
xrce ce clkb ce_r ce_rb vdd vss dff
xrwe we clkb we_r we_rb vdd vss dff
xcg clkb we gclk vdd vss clock_gate

* control, decoder and completion
xctl clk ce_r we_r lv rbl done clkb wlen rwla rwlb preb wen sae vdd vss control
xdec p0_r p1_r p2_r p3_r p4_r p5_r p6_r p7_r wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcmp done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done_col done vdd vss completion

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
xr15 bl blb wl15 vdd vss bitcell
xtop bl blb vdd vss edge_cell
xcol bl blb vss preb wen sae q done_col vdd vss column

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

* access gates of the other 15 columns on the two wordlines that rise, and of the replica wordline loads
xwl14load vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ 30 access gates of 0.55 um
xwl15load vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ 30 access gates of 0.55 um
xrwlaload vss rwla vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=0.15 ad=4.466 as=4.466 pd=31.38 ps=31.38 $ 28 access gates, as in the array
xrwlbload vss rwlb vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=0.15 ad=4.466 as=4.466 pd=31.38 ps=31.38 $ 28 access gates, as in the array

* enable loads of the other 15 columns
xsaeload_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ foot, isolation control and output stacks, 3.6 um a column
xsaeload_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ isolation control and output pull-ups, 1.68 um a column
xprebload vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=48.6 l=0.15 ad=14.094 as=14.094 pd=97.78 ps=97.78 $ two pull-ups and the equalizer, 3.24 um a column
xwenload_n vss wen vss vss sky130_fd_pr__nfet_01v8 w=66.3 l=0.15 ad=19.227 as=19.227 pd=133.18 ps=133.18 $ write driver stacks and isolation control, 4.42 um a column
xwenload_p vdd wen vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ isolation control, 0.84 um a column

* wires, as in the array, the columns and the top
cbl bl vss 7f
cblb blb vss 7f
crbl rbl vss 7f
crwla rwla vss 5f
crwlb rwlb vss 5f
cwl0 wl0 vss 5f
cwl1 wl1 vss 5f
cwl2 wl2 vss 5f
cwl3 wl3 vss 5f
cwl4 wl4 vss 5f
cwl5 wl5 vss 5f
cwl6 wl6 vss 5f
cwl7 wl7 vss 5f
cwl8 wl8 vss 5f
cwl9 wl9 vss 5f
cwl10 wl10 vss 5f
cwl11 wl11 vss 5f
cwl12 wl12 vss 5f
cwl13 wl13 vss 5f
cwl14 wl14 vss 5f
cwl15 wl15 vss 5f
csae sae vss 21f
cpreb preb vss 21f
cwen wen vss 21f
cwlen wlen vss 3f
cdone done vss 2f
cclkb clkb vss 6f
