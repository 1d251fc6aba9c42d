* Coarse split-capacitor CDAC with bottom-plate sampling and an auxiliary unit

.subckt ltadc_cdac_u1 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
.ends ltadc_cdac_u1

* binary groups, every unit its own instance
.subckt ltadc_cdac_u2 TOP BOT
XA TOP BOT ltadc_cdac_u1
XB TOP BOT ltadc_cdac_u1
.ends ltadc_cdac_u2
.subckt ltadc_cdac_u4 TOP BOT
XA TOP BOT ltadc_cdac_u2
XB TOP BOT ltadc_cdac_u2
.ends ltadc_cdac_u4
.subckt ltadc_cdac_u8 TOP BOT
XA TOP BOT ltadc_cdac_u4
XB TOP BOT ltadc_cdac_u4
.ends ltadc_cdac_u8
.subckt ltadc_cdac_u16 TOP BOT
XA TOP BOT ltadc_cdac_u8
XB TOP BOT ltadc_cdac_u8
.ends ltadc_cdac_u16

* Plate slices: a group, its input gate and its reference driver. The driver is an
* inverter from RP to RN with an enable device in series on each side, so SEL high puts
* the plate on RN while EN is high and the plate floats while EN is low. Low-threshold
* input gates, because standard ones barely conduct near VCM at 1.62 V.
.subckt ltadc_cdac_s16 TOP BOT VIN SEL TRKN TRKP EN ENB RP RN VDD VSS
XC TOP BOT ltadc_cdac_u16
XIN BOT TRKN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 pF, RC near 2 ns over the input range
XIP BOT TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN BOT SEL BN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 pF, tau near 4 ns with its enable
XEN BN EN RN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRP BOT SEL BP VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XEP BP ENB RP VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends ltadc_cdac_s16

.subckt ltadc_cdac_s8 TOP BOT VIN SEL TRKN TRKP EN ENB RP RN VDD VSS
XC TOP BOT ltadc_cdac_u8
XIN BOT TRKN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF, RC near 2 ns
XIP BOT TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN BOT SEL BN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 pF, tau near 4 ns with its enable
XEN BN EN RN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRP BOT SEL BP VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XEP BP ENB RP VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends ltadc_cdac_s8

.subckt ltadc_cdac_s4 TOP BOT VIN SEL TRKN TRKP EN ENB RP RN VDD VSS
XC TOP BOT ltadc_cdac_u4
XIN BOT TRKN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75 pF, RC near 2 ns
XIP BOT TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN BOT SEL BN VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ 0.75 pF, tau near 4 ns with its enable
XEN BN EN RN VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XRP BOT SEL BP VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
XEP BP ENB RP VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
.ends ltadc_cdac_s4

.subckt ltadc_cdac_s2 TOP BOT VIN SEL TRKN TRKP EN ENB RP RN VDD VSS
XC TOP BOT ltadc_cdac_u2
XIN BOT TRKN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.37 pF, RC near 2 ns
XIP BOT TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN BOT SEL BN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.37 pF, tau near 6 ns with its enable
XEN BN EN RN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP BOT SEL BP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEP BP ENB RP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_cdac_s2

.subckt ltadc_cdac_s1 TOP BOT VIN SEL TRKN TRKP EN ENB RP RN VDD VSS
XC TOP BOT ltadc_cdac_u1
XIN BOT TRKN VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XIP BOT TRKP VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN BOT SEL BN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, minimum
XEN BN EN RN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP BOT SEL BP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEP BP ENB RP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_cdac_s1

.subckt ltadc_cdac_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one light gate for the sequencer
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_cdac_inv

* control buffers: complement B and true T
.subckt ltadc_cdac_buf IN T B VDD VSS
XI IN B VDD VSS ltadc_cdac_inv
XT B T VDD VSS ltadc_cdac_inv
.ends ltadc_cdac_buf

.subckt ltadc_cdac VINP VINN VREFP VREFN VCM TOPP TOPN TRK RST UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 AUX VDD VSS

* control buffers
XBUP1 UP1 up1_t up1_b VDD VSS ltadc_cdac_buf
XBUP2 UP2 up2_t up2_b VDD VSS ltadc_cdac_buf
XBUP3 UP3 up3_t up3_b VDD VSS ltadc_cdac_buf
XBUP4 UP4 up4_t up4_b VDD VSS ltadc_cdac_buf
XBUP5 UP5 up5_t up5_b VDD VSS ltadc_cdac_buf
XBDN1 DN1 dn1_t dn1_b VDD VSS ltadc_cdac_buf
XBDN2 DN2 dn2_t dn2_b VDD VSS ltadc_cdac_buf
XBDN3 DN3 dn3_t dn3_b VDD VSS ltadc_cdac_buf
XBDN4 DN4 dn4_t dn4_b VDD VSS ltadc_cdac_buf
XBDN5 DN5 dn5_t dn5_b VDD VSS ltadc_cdac_buf
XBDN6 DN6 dn6_t dn6_b VDD VSS ltadc_cdac_buf
XBAUX AUX aux_t aux_b VDD VSS ltadc_cdac_buf
XBRST RST rst_t rst_b VDD VSS ltadc_cdac_buf

* tracking and reference enables
* The input gates open after a slow inverter and close before the reference enable
* rises, which waits for trk_late, so the plates never see an input and a reference at once.
XITRK TRK trk_b VDD VSS ltadc_cdac_inv
XTRKE trk_b trk_e VDD VSS ltadc_cdac_inv
XTDN trk_d trk_e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gates delay the input gates
XTDP trk_d trk_e VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTNN trk_n trk_d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 fF of input gates in 2 ns
XTNP trk_n trk_d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPN trk_p trk_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 fF of input gates in 2 ns
XTPP trk_p trk_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRKL trk_p trk_late VDD VSS ltadc_cdac_inv
XREN1 refen trk_e VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 50 fF of enable gates
XREN2 refen trk_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XREP1 rx trk_e VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XREP2 refen trk_late rx VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRBN refen_b refen VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 150 fF of enable gates in 1 ns
XRBP refen_b refen VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top-plate reset
XRPN TOPP rst_t VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adds 1 fF to the top plate
XRPP TOPP rst_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 kohm at ss_cold, tau 100 ns on 17 pF
XRNN TOPN rst_t VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNP TOPN rst_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P plates: h groups start on VREFP and DN moves them down, l groups start on VREFN and UP moves them up
XPH1 TOPP bp_h1 VINP dn1_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s16
XPL1 TOPP bp_l1 VINP up1_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s16
XPH2 TOPP bp_h2 VINP dn2_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s8
XPL2 TOPP bp_l2 VINP up2_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s8
XPH3 TOPP bp_h3 VINP dn3_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s4
XPL3 TOPP bp_l3 VINP up3_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s4
XPH4 TOPP bp_h4 VINP dn4_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s2
XPL4 TOPP bp_l4 VINP up4_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s2
XPH5 TOPP bp_h5 VINP dn5_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s1
XPL5 TOPP bp_l5 VINP up5_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s1
XPU6 TOPP bp_u6 VINP dn6_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s1

* P terminating unit, on VREFN after sampling
XPTC TOPP bp_t ltadc_cdac_u1
XPTN bp_t trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XPTP bp_t trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPTR bp_t refen VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, minimum

* P auxiliary unit, never sampled, on VREFP while AUX is high
XPAC TOPP bp_aux ltadc_cdac_u1
XPAN bp_aux aux_b VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPAP bp_aux aux_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* N plates: h groups start on VREFP and UP moves them down, l groups start on VREFN and DN moves them up
XNH1 TOPN bn_h1 VINN up1_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s16
XNL1 TOPN bn_l1 VINN dn1_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s16
XNH2 TOPN bn_h2 VINN up2_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s8
XNL2 TOPN bn_l2 VINN dn2_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s8
XNH3 TOPN bn_h3 VINN up3_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s4
XNL3 TOPN bn_l3 VINN dn3_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s4
XNH4 TOPN bn_h4 VINN up4_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s2
XNL4 TOPN bn_l4 VINN dn4_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s2
XNH5 TOPN bn_h5 VINN up5_t trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s1
XNL5 TOPN bn_l5 VINN dn5_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s1
XNU6 TOPN bn_u6 VINN dn6_b trk_n trk_p refen refen_b VREFP VREFN VDD VSS ltadc_cdac_s1

* N terminating unit, on VREFP after sampling
XNTC TOPN bn_t ltadc_cdac_u1
XNTN bn_t trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XNTP bn_t trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNTR bn_t refen_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one unit, minimum

* N auxiliary unit, never sampled, on VREFN while AUX is high
XNAC TOPN bn_aux ltadc_cdac_u1
XNAN bn_aux aux_t VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNAP bn_aux aux_t VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_cdac
