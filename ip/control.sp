* gates of the control block
.subckt ctl_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ pull-up, sized by the instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ pull-down, sized by the instance
.ends ctl_inv

.subckt ctl_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of two, twice the inverter width
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of two, twice the inverter width
.ends ctl_nand2

.subckt ctl_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of three, three times the inverter width
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of three, three times the inverter width
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of three, three times the inverter width
.ends ctl_nand3

.subckt ctl_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ stack of two pfets, four times the nfet
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ stack of two pfets, four times the nfet
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down
.ends ctl_nor2

* transparent while en is high, holding through a weak feedback inverter otherwise
.subckt ctl_latch d en enb q qb vdd vss
xtn d en m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, minimum
xtp d enb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, minimum
xfwd m qb vdd vss ctl_inv wn=0.42 wp=0.84 $ forward inverter, light load
xfbp f qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, long so the pass gate wins
xfbn f qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, long so the pass gate wins
xgn f enb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, closed while holding
xgp f en m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, closed while holding
xout qb q vdd vss ctl_inv wn=0.42 wp=0.84 $ output buffer
.ends ctl_latch

* the row gate with a quarter of its driver, and a quarter of a data wordline's load on the replica
* wordline, so that the replica wordline rises as a data wordline does
.subckt ctl_rwl_gate a b rwl vdd vss
xna sel b n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the row gate, b arrives last
xnb n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the row gate
xpa sel b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the row gate
xpb sel a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the row gate, a falls to end the replica wordline
xdn rwl sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the row driver
xdp rwl sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a quarter of the row driver
xsln vss sel vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ dummy gate, so sel carries the row driver's 4.5 um
xslp vdd sel vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 ad=0.6264 as=0.6264 pd=4.9 ps=4.9 $ dummy gate, so sel carries the row driver's 4.5 um
xwln vss rwl vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ six access gates: with the two cells and the drawn feed, a quarter of a data wordline's load
.ends ctl_rwl_gate

.subckt control clk ce_r we_r lv rbl done clkb wlen rwla rwlb preb wenb sae vdd vss

* clock buffer into the address, ce and we registers
xck1 clk clkn vdd vss ctl_inv wn=0.42 wp=0.84 $ first stage, minimum load on the clk pin
xck2 clkn clkb vdd vss ctl_inv wn=1.5 wp=3 $ 11 flop clock pins, the write clock gate and wire, about 35 fF
cclkn clkn vss 2f

* dummy register toggles each access
xdummy tqb clkb tq tqb vdd vss dff
xdm1 tq td1 vdd vss ctl_inv wn=0.42 wp=0.84 $ delay stage, minimum
xdm2 td1 tqd vdd vss ctl_inv wn=0.42 wp=0.84 $ delay stage, minimum
xdm5 tqd tqdn vdd vss ctl_inv wn=0.42 wp=0.84 $ complement for the comparison
xdm3 tqd td3 vdd vss ctl_inv wn=0.42 wp=0.84 $ delay stage, minimum
xdm4 td3 tql vdd vss ctl_inv wn=0.42 wp=0.84 $ delay stage, minimum

* toggled is high while the dummy phase differs from the phase of the last finished access; the
* latch takes the phase two gates after the comparison does, so that the edge on which ce_r rises
* closes it before the new phase arrives and the first access is not lost
xph tql phen phenb ph phb vdd vss ctl_latch
xx1 tqd phb xa vdd vss ctl_nand2 $ minimum nand
xx2 tqdn ph xb vdd vss ctl_nand2 $ minimum nand
xx3 xa xb toggled vdd vss ctl_nand2 wn=1.68 wp=1.68 $ twice the minimum: toggled starts the replica and drives two wide gates
xgo1 toggled ce_r ngo_early vdd vss ctl_nand2 wn=1.68 wp=1.68 $ first stage of the lead, twice the minimum so that its delay varies less under mismatch

* lead: the replica wordlines start from toggled and the data wordline from go, which follows toggled
* through go's nand and copies of the detector, the sense enable gate and its driver, each switching
* the same way as its original; the nand stands for the detector's longer delay on the slow fall of
* rbl, so the lead cancels the gates from rbl to sae and leaves the window to rbl's own fall
xld1 ngo_early ld1 vdd vss ctl_inv wn=0.84 wp=2.36 $ the detector's 1:2.8 ratio, rising like det, at twice the minimum for matching
xld1n vss ld1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ dummy gate, with the next stage a fan-out of about 2.3
xld1p vdd ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ dummy gate, with the next stage a fan-out of about 2.3
xld2 ld1 vdd ld2 vdd vss ctl_nand2 wn=1.08 wp=1.2 $ the sense enable gate's 2:2.2 ratio at half its width, falling like saen
xld3 ld2 go vdd vss ctl_inv wn=1.4 wp=2.8 $ the sense enable driver's 1:2, rising like sae, into go's six gates and wire, about 20 fF
xgo3 go ngo vdd vss ctl_inv wn=0.64 wp=1.28 $ complement for the latch resets

* replica detector and the fired latch
xdet rbl det vdd vss ctl_inv wn=1.0 wp=2.8 $ balanced, so that it trips near half the supply at every corner and temperature
xf1 ngo firedb fired vdd vss ctl_nor2 wn=0.42 wp=3.36 $ reset by the end of go, strong pull-up because fired ends the wordline
xf2 det fired firedb vdd vss ctl_nor2 wn=1.26 wp=1.68 $ set by the detector, ends the replica wordlines
xlv1 fired lv fastb vdd vss ctl_nor2 $ the second replica wordline in fast mode only

* write pulse: the replica stays low on a write, so a chain of long-channel stages from go sets the
* wordline's width; the chain idles on reads, where rdstop ends the wordline
xwx1 go we_r wx1 vdd vss ctl_nand2 $ enters the chain only on a write, so reads leave it still
xwx2 wx1 wx2 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx3 wx2 wx3 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx4 wx3 wx4 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx5 wx4 wx5 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx6 wx5 wx6 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx8 wx6 wx7 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx9 wx7 wx8 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx10 wx8 wx9 vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel for delay per stage
xwx11 wx9 ext vdd vss ctl_inv wn=0.42 wp=0.84 l=0.5 $ long channel; the nine stages set the write's wordline width
xwx7 ext extn vdd vss ctl_inv wn=0.42 wp=0.84 $ complement for the wordline gate

* wordline enable, stopped from the fired latch on a read and by the extension on a write
xwe1 we_r nwe vdd vss ctl_inv wn=0.42 wp=0.84 $ minimum
xce1 ce_r nce vdd vss ctl_inv wn=0.42 wp=0.84 $ minimum
xrd0 we_r nce rden vdd vss ctl_nor2 $ high for a read with ce set
xwl1 fired nwe rdstop vdd vss ctl_nand2 $ low once a read has fired
xwl2 go rdstop extn wlenb vdd vss ctl_nand3 wn=1.26 wp=2.5 $ strong pull-up, its rise ends the wordline
xwl3 wlenb wlen vdd vss ctl_inv wn=0.64 wp=1.28 $ four nand2 inputs of the row decoder and the wire

* replica wordlines on reads only, from toggled through the row path's own gates: the wordline enable
* gate, one enable stage of the row decoder and the row gate, each at its fan-out in the row path;
* rwlb adds two cells in fast mode, so low-voltage mode discharges rbl at half the rate
xrw1 toggled rden firedb rwlenb vdd vss ctl_nand3 wn=1.26 wp=2.5 $ as the wordline enable gate
xrw2 rwlenb rwlen vdd vss ctl_inv wn=1.28 wp=2.56 $ twice the wordline enable driver, so that its delay varies less under mismatch
xrw2n vss rwlen vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dummy gates: with the enable stage, wlen's four row enable inputs
xrw2p vdd rwlen vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ dummy gates: with the enable stage, wlen's four row enable inputs
crwlen rwlen vss 9f $ wlen's wire in the row decoder and at the top
xrw3 vdd rwlen rg vdd vss row_enable
xrw3n vss rg vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.98 ps=3.98 $ dummy gates: with the two replica row gates, an enabled line's four
xrw3p vdd rg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.98 ps=3.98 $ dummy gates: with the two replica row gates, an enabled line's four
crg rg vss 2f $ an enabled line's wire
xrwa firedb rg rwla vdd vss ctl_rwl_gate
xrwb fastb rg rwlb vdd vss ctl_rwl_gate

* restore latch, set by the timing column's done on a read and by the extension on a write
xrs1 ext we_r wdone vdd vss ctl_nand2 $ low once a write is long enough
xrs2 done ndone vdd vss ctl_inv wn=0.42 wp=0.84 $ minimum
xrs3 wdone ndone rset vdd vss ctl_nand2 $ restore request
xrs4 ngo restoreb restore vdd vss ctl_nor2 $ reset by the end of go
xrs5 rset restore restoreb vdd vss ctl_nor2 $ set by the request

* read condition, settled long before the detector trips and dropped by restore
xrc1 go nwe restoreb nread vdd vss ctl_nand3 $ minimum nand3
xrc2 nread read vdd vss ctl_inv wn=0.84 wp=1.68 $ one large nand input

* sense enable, from the detector through one gate and the driver
* det sits next to the output because it arrives last
xsa1 det read saen vdd vss ctl_nand2 wn=2 wp=2.2 $ drives the sae driver at a fan-out of about 3.9
xsa2 saen sae vdd vss ctl_inv wn=5.5 wp=11 $ 17 feet and 68 gate inputs (16 columns and the timing column) and the strip's 33 fF rail, about 85 fF

* write enable, low while a write drives the bitlines
xwn1 go we_r restoreb wenn vdd vss ctl_nand3 $ minimum nand3
xwn2 wenn wen1 vdd vss ctl_inv wn=0.84 wp=1.68 $ taper 1
xwn3 wen1 wenb vdd vss ctl_inv wn=2 wp=4 $ 16 shared pull-ups and 32 nor pull-downs of the write drivers and the strip's 31 fF rail, about 58 fF

* precharge release, ended a little after restore so the wordline is down first
xrd1 restore rd1 vdd vss ctl_inv wn=0.42 wp=0.84 $ delay, minimum
xrd2 rd1 rd2 vdd vss ctl_inv wn=0.42 wp=0.84 $ delay, minimum
xrd3 rd2 nrestore_d vdd vss ctl_inv wn=0.42 wp=0.84 $ delay, minimum
xpr1 go nrestore_d prebn vdd vss ctl_nand2 $ minimum nand
xpr2 prebn preb1 vdd vss ctl_inv wn=0.84 wp=1.68 $ taper 1
xpr3 preb1 preb2 vdd vss ctl_inv wn=1.4 wp=2.8 $ taper 2
xpr4 preb2 preb vdd vss ctl_inv wn=3.5 wp=7 $ 32 minimum precharge gates and the strip's 25 fF rail, about 40 fF

* phase latch opens once restore is set and rbl is back up, or while ce_r is low
xen1 det rblup vdd vss ctl_inv wn=0.42 wp=0.84 $ minimum
xen2 restore rblup ndone_cycle vdd vss ctl_nand2 $ low at the end of an access
xen3 ndone_cycle ce_r phen vdd vss ctl_nand2 $ high while the latch is open
xen4 phen phenb vdd vss ctl_inv wn=0.42 wp=0.84 $ minimum

* replica bitline periphery: the devices of a data bitline
xrpc rbl preb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the precharge pull-up at three and a half times a bitline's for the added load, released from the first taper stage so it is off before rwla rises
xrwd rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ write driver drain, held off

* load of two and a half bitlines more on rbl: the ratio of its four cells to its load sets the window
xrbl_load rbl vss vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=67.2 ps=67.2 $ drains of 40 access devices, held off
crbl_load rbl vss 14.5f $ wire of two and a half bitlines

* rbl's sense node is the timing column's, behind the shared isolation devices as in a data column

* internal wires
cgo go vss 3f
cfired fired vss 2f
cread read vss 2f
crestore restore vss 2f
.ends control
