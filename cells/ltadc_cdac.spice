* Coarse split-capacitor CDAC with bottom-plate sampling and an auxiliary unit

.subckt ltadc_cdac_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
.ends

.subckt ltadc_cdac_drv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF of input switch gates in 2 ns
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 fF of input switch gates in 2 ns
.ends

.subckt ltadc_cdac_nor A B Y VDD VSS
XMPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch gate
XMPB Y B X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch gate
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt ltadc_cdac_nand A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch gate
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch gate
.ends

.subckt ltadc_cdac VINP VINN VREFP VREFN VCM TOPP TOPN TRK RST UP1 UP2 UP3 UP4 UP5 DN1 DN2 DN3 DN4 DN5 DN6 AUX VDD VSS

* input buffers
XIRST RST rst_b VDD VSS ltadc_cdac_inv
XITRK TRK trk_b VDD VSS ltadc_cdac_inv
XIUP1 UP1 up1_b VDD VSS ltadc_cdac_inv
XIUP2 UP2 up2_b VDD VSS ltadc_cdac_inv
XIUP3 UP3 up3_b VDD VSS ltadc_cdac_inv
XIUP4 UP4 up4_b VDD VSS ltadc_cdac_inv
XIUP5 UP5 up5_b VDD VSS ltadc_cdac_inv
XIDN1 DN1 dn1_b VDD VSS ltadc_cdac_inv
XIDN2 DN2 dn2_b VDD VSS ltadc_cdac_inv
XIDN3 DN3 dn3_b VDD VSS ltadc_cdac_inv
XIDN4 DN4 dn4_b VDD VSS ltadc_cdac_inv
XIDN5 DN5 dn5_b VDD VSS ltadc_cdac_inv
XIDN6 DN6 dn6_b VDD VSS ltadc_cdac_inv
XIAUX AUX aux_b VDD VSS ltadc_cdac_inv
XTUP1 up1_b up1_t VDD VSS ltadc_cdac_inv
XTUP2 up2_b up2_t VDD VSS ltadc_cdac_inv
XTUP3 up3_b up3_t VDD VSS ltadc_cdac_inv
XTUP4 up4_b up4_t VDD VSS ltadc_cdac_inv
XTUP5 up5_b up5_t VDD VSS ltadc_cdac_inv
XTDN1 dn1_b dn1_t VDD VSS ltadc_cdac_inv
XTDN2 dn2_b dn2_t VDD VSS ltadc_cdac_inv
XTDN3 dn3_b dn3_t VDD VSS ltadc_cdac_inv
XTDN4 dn4_b dn4_t VDD VSS ltadc_cdac_inv
XTDN5 dn5_b dn5_t VDD VSS ltadc_cdac_inv
XTDN6 dn6_b dn6_t VDD VSS ltadc_cdac_inv
XTAUX aux_b aux_t VDD VSS ltadc_cdac_inv

* input switches follow a delayed TRK for break-before-make in both directions
XTRKE trk_b trk_e VDD VSS ltadc_cdac_inv
XTRKD1 trk_e trk_d1 VDD VSS ltadc_cdac_inv
XTRKD2 trk_d1 trk_d2 VDD VSS ltadc_cdac_inv
XTRKD3 trk_d2 trk_d3 VDD VSS ltadc_cdac_inv
XTRKN trk_d3 trk_n VDD VSS ltadc_cdac_drv
XTRKP trk_n trk_p VDD VSS ltadc_cdac_drv
XTRKL trk_p trk_late VDD VSS ltadc_cdac_inv
XREF trk_e trk_late refen VDD VSS ltadc_cdac_nor
XREFB refen refen_b VDD VSS ltadc_cdac_inv
XRSTT rst_b rst_t VDD VSS ltadc_cdac_inv

* top-plate reset
* Low-threshold devices are used here and at the inputs, because standard ones
* barely conduct near VCM on a 1.62 V supply.
XMRPN TOPP rst_t VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adds 1 fF to the top plate
XMRPP TOPP rst_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 kohm at ss_cold, tau 100 ns on 17 pF
XMRNN TOPN rst_t VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adds 1 fF to the top plate
XMRNP TOPN rst_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 kohm at ss_cold, tau 100 ns on 17 pF

* P plates
XMIPh1N bp_h1 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 pF, RC near 2 ns over the input range
XMIPh1P bp_h1 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 pF, RC near 2 ns over the input range
XGPh1N dn1_b refen_b gp_h1_n VDD VSS ltadc_cdac_nor
XGPh1P dn1_b refen gp_h1_p VDD VSS ltadc_cdac_nand
XMRPh1N bp_h1 gp_h1_n VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 pF, tau near 3 ns
XMRPh1P bp_h1 gp_h1_p VREFP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 pF, tau near 3 ns
XCPh1_0 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPh1_1 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_2 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_3 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_4 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_5 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_6 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_7 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_8 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_9 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_10 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_11 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_12 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_13 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_14 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh1_15 TOPP bp_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPl1N bp_l1 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 pF, RC near 2 ns over the input range
XMIPl1P bp_l1 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 pF, RC near 2 ns over the input range
XGPl1N up1_t refen_b gp_l1_n VDD VSS ltadc_cdac_nor
XGPl1P up1_t refen gp_l1_p VDD VSS ltadc_cdac_nand
XMRPl1N bp_l1 gp_l1_n VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 pF, tau near 3 ns
XMRPl1P bp_l1 gp_l1_p VREFP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 pF, tau near 3 ns
XCPl1_0 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPl1_1 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_2 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_3 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_4 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_5 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_6 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_7 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_8 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_9 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_10 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_11 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_12 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_13 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_14 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl1_15 TOPP bp_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPh2N bp_h2 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF, RC near 2 ns
XMIPh2P bp_h2 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 pF, RC near 2 ns
XGPh2N dn2_b refen_b gp_h2_n VDD VSS ltadc_cdac_nor
XGPh2P dn2_b refen gp_h2_p VDD VSS ltadc_cdac_nand
XMRPh2N bp_h2 gp_h2_n VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 pF, tau near 3 ns
XMRPh2P bp_h2 gp_h2_p VREFP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 pF, tau near 3 ns
XCPh2_0 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPh2_1 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh2_2 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh2_3 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh2_4 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh2_5 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh2_6 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh2_7 TOPP bp_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPl2N bp_l2 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF, RC near 2 ns
XMIPl2P bp_l2 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 pF, RC near 2 ns
XGPl2N up2_t refen_b gp_l2_n VDD VSS ltadc_cdac_nor
XGPl2P up2_t refen gp_l2_p VDD VSS ltadc_cdac_nand
XMRPl2N bp_l2 gp_l2_n VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 pF, tau near 3 ns
XMRPl2P bp_l2 gp_l2_p VREFP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 pF, tau near 3 ns
XCPl2_0 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPl2_1 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl2_2 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl2_3 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl2_4 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl2_5 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl2_6 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl2_7 TOPP bp_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPh3N bp_h3 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75 pF, RC near 2 ns
XMIPh3P bp_h3 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.75 pF, RC near 2 ns
XGPh3N dn3_b refen_b gp_h3_n VDD VSS ltadc_cdac_nor
XGPh3P dn3_b refen gp_h3_p VDD VSS ltadc_cdac_nand
XMRPh3N bp_h3 gp_h3_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.75 pF, tau near 3 ns
XMRPh3P bp_h3 gp_h3_p VREFP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 pF, tau near 3 ns
XCPh3_0 TOPP bp_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPh3_1 TOPP bp_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh3_2 TOPP bp_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPh3_3 TOPP bp_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPl3N bp_l3 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75 pF, RC near 2 ns
XMIPl3P bp_l3 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.75 pF, RC near 2 ns
XGPl3N up3_t refen_b gp_l3_n VDD VSS ltadc_cdac_nor
XGPl3P up3_t refen gp_l3_p VDD VSS ltadc_cdac_nand
XMRPl3N bp_l3 gp_l3_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.75 pF, tau near 3 ns
XMRPl3P bp_l3 gp_l3_p VREFP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 pF, tau near 3 ns
XCPl3_0 TOPP bp_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPl3_1 TOPP bp_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl3_2 TOPP bp_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCPl3_3 TOPP bp_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPh4N bp_h4 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.37 pF, RC near 2 ns
XMIPh4P bp_h4 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.37 pF, RC near 2 ns
XGPh4N dn4_b refen_b gp_h4_n VDD VSS ltadc_cdac_nor
XGPh4P dn4_b refen gp_h4_p VDD VSS ltadc_cdac_nand
XMRPh4N bp_h4 gp_h4_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.37 pF, tau near 3 ns
XMRPh4P bp_h4 gp_h4_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.37 pF, tau near 3 ns
XCPh4_0 TOPP bp_h4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPh4_1 TOPP bp_h4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPl4N bp_l4 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.37 pF, RC near 2 ns
XMIPl4P bp_l4 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.37 pF, RC near 2 ns
XGPl4N up4_t refen_b gp_l4_n VDD VSS ltadc_cdac_nor
XGPl4P up4_t refen gp_l4_p VDD VSS ltadc_cdac_nand
XMRPl4N bp_l4 gp_l4_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.37 pF, tau near 3 ns
XMRPl4P bp_l4 gp_l4_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.37 pF, tau near 3 ns
XCPl4_0 TOPP bp_l4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCPl4_1 TOPP bp_l4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMIPh5N bp_h5 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMIPh5P bp_h5 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XGPh5N dn5_b refen_b gp_h5_n VDD VSS ltadc_cdac_nor
XGPh5P dn5_b refen gp_h5_p VDD VSS ltadc_cdac_nand
XMRPh5N bp_h5 gp_h5_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XMRPh5P bp_h5 gp_h5_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCPh5_0 TOPP bp_h5 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

XMIPl5N bp_l5 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMIPl5P bp_l5 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XGPl5N up5_t refen_b gp_l5_n VDD VSS ltadc_cdac_nor
XGPl5P up5_t refen gp_l5_p VDD VSS ltadc_cdac_nand
XMRPl5N bp_l5 gp_l5_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XMRPl5P bp_l5 gp_l5_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCPl5_0 TOPP bp_l5 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

XMIPu6N bp_u6 trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMIPu6P bp_u6 trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XGPu6N dn6_b refen_b gp_u6_n VDD VSS ltadc_cdac_nor
XGPu6P dn6_b refen gp_u6_p VDD VSS ltadc_cdac_nand
XMRPu6N bp_u6 gp_u6_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XMRPu6P bp_u6 gp_u6_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCPu6_0 TOPP bp_u6 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

XMIPtN bp_t trk_n VINP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMIPtP bp_t trk_p VINP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XMRPtN bp_t refen VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XCPt_0 TOPP bp_t sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

* P auxiliary unit, never sampled
XMRPauxN bp_aux aux_b VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMRPauxP bp_aux aux_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XCPaux TOPP bp_aux sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ same unit as the array

* N plates
XMINh1N bn_h1 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 pF, RC near 2 ns over the input range
XMINh1P bn_h1 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 pF, RC near 2 ns over the input range
XGNh1N up1_b refen_b gn_h1_n VDD VSS ltadc_cdac_nor
XGNh1P up1_b refen gn_h1_p VDD VSS ltadc_cdac_nand
XMRNh1N bn_h1 gn_h1_n VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 pF, tau near 3 ns
XMRNh1P bn_h1 gn_h1_p VREFP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 pF, tau near 3 ns
XCNh1_0 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNh1_1 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_2 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_3 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_4 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_5 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_6 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_7 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_8 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_9 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_10 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_11 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_12 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_13 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_14 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh1_15 TOPN bn_h1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINl1N bn_l1 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 pF, RC near 2 ns over the input range
XMINl1P bn_l1 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 pF, RC near 2 ns over the input range
XGNl1N dn1_t refen_b gn_l1_n VDD VSS ltadc_cdac_nor
XGNl1P dn1_t refen gn_l1_p VDD VSS ltadc_cdac_nand
XMRNl1N bn_l1 gn_l1_n VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 pF, tau near 3 ns
XMRNl1P bn_l1 gn_l1_p VREFP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 pF, tau near 3 ns
XCNl1_0 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNl1_1 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_2 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_3 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_4 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_5 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_6 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_7 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_8 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_9 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_10 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_11 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_12 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_13 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_14 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl1_15 TOPN bn_l1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINh2N bn_h2 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF, RC near 2 ns
XMINh2P bn_h2 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 pF, RC near 2 ns
XGNh2N up2_b refen_b gn_h2_n VDD VSS ltadc_cdac_nor
XGNh2P up2_b refen gn_h2_p VDD VSS ltadc_cdac_nand
XMRNh2N bn_h2 gn_h2_n VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 pF, tau near 3 ns
XMRNh2P bn_h2 gn_h2_p VREFP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 pF, tau near 3 ns
XCNh2_0 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNh2_1 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh2_2 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh2_3 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh2_4 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh2_5 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh2_6 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh2_7 TOPN bn_h2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINl2N bn_l2 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 pF, RC near 2 ns
XMINl2P bn_l2 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 pF, RC near 2 ns
XGNl2N dn2_t refen_b gn_l2_n VDD VSS ltadc_cdac_nor
XGNl2P dn2_t refen gn_l2_p VDD VSS ltadc_cdac_nand
XMRNl2N bn_l2 gn_l2_n VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 pF, tau near 3 ns
XMRNl2P bn_l2 gn_l2_p VREFP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 pF, tau near 3 ns
XCNl2_0 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNl2_1 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl2_2 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl2_3 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl2_4 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl2_5 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl2_6 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl2_7 TOPN bn_l2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINh3N bn_h3 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75 pF, RC near 2 ns
XMINh3P bn_h3 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.75 pF, RC near 2 ns
XGNh3N up3_b refen_b gn_h3_n VDD VSS ltadc_cdac_nor
XGNh3P up3_b refen gn_h3_p VDD VSS ltadc_cdac_nand
XMRNh3N bn_h3 gn_h3_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.75 pF, tau near 3 ns
XMRNh3P bn_h3 gn_h3_p VREFP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 pF, tau near 3 ns
XCNh3_0 TOPN bn_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNh3_1 TOPN bn_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh3_2 TOPN bn_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNh3_3 TOPN bn_h3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINl3N bn_l3 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75 pF, RC near 2 ns
XMINl3P bn_l3 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.75 pF, RC near 2 ns
XGNl3N dn3_t refen_b gn_l3_n VDD VSS ltadc_cdac_nor
XGNl3P dn3_t refen gn_l3_p VDD VSS ltadc_cdac_nand
XMRNl3N bn_l3 gn_l3_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.75 pF, tau near 3 ns
XMRNl3P bn_l3 gn_l3_p VREFP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 pF, tau near 3 ns
XCNl3_0 TOPN bn_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNl3_1 TOPN bn_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl3_2 TOPN bn_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCNl3_3 TOPN bn_l3 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINh4N bn_h4 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.37 pF, RC near 2 ns
XMINh4P bn_h4 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.37 pF, RC near 2 ns
XGNh4N up4_b refen_b gn_h4_n VDD VSS ltadc_cdac_nor
XGNh4P up4_b refen gn_h4_p VDD VSS ltadc_cdac_nand
XMRNh4N bn_h4 gn_h4_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.37 pF, tau near 3 ns
XMRNh4P bn_h4 gn_h4_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.37 pF, tau near 3 ns
XCNh4_0 TOPN bn_h4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNh4_1 TOPN bn_h4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINl4N bn_l4 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.37 pF, RC near 2 ns
XMINl4P bn_l4 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.37 pF, RC near 2 ns
XGNl4N dn4_t refen_b gn_l4_n VDD VSS ltadc_cdac_nor
XGNl4P dn4_t refen gn_l4_p VDD VSS ltadc_cdac_nand
XMRNl4N bn_l4 gn_l4_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.37 pF, tau near 3 ns
XMRNl4P bn_l4 gn_l4_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.37 pF, tau near 3 ns
XCNl4_0 TOPN bn_l4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch
XCNl4_1 TOPN bn_l4 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

XMINh5N bn_h5 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMINh5P bn_h5 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XGNh5N up5_b refen_b gn_h5_n VDD VSS ltadc_cdac_nor
XGNh5P up5_b refen gn_h5_p VDD VSS ltadc_cdac_nand
XMRNh5N bn_h5 gn_h5_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XMRNh5P bn_h5 gn_h5_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCNh5_0 TOPN bn_h5 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

XMINl5N bn_l5 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMINl5P bn_l5 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XGNl5N dn5_t refen_b gn_l5_n VDD VSS ltadc_cdac_nor
XGNl5P dn5_t refen gn_l5_p VDD VSS ltadc_cdac_nand
XMRNl5N bn_l5 gn_l5_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XMRNl5P bn_l5 gn_l5_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCNl5_0 TOPN bn_l5 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

XMINu6N bn_u6 trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMINu6P bn_u6 trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XGNu6N dn6_t refen_b gn_u6_n VDD VSS ltadc_cdac_nor
XGNu6P dn6_t refen gn_u6_p VDD VSS ltadc_cdac_nand
XMRNu6N bn_u6 gn_u6_n VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, minimum
XMRNu6P bn_u6 gn_u6_p VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCNu6_0 TOPN bn_u6 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

XMINtN bn_t trk_n VINN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, RC near 2 ns
XMINtP bn_t trk_p VINN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, RC near 2 ns
XMRNtP bn_t refen_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit, minimum
XCNt_0 TOPN bn_t sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF unit, 0.049% mismatch

* N auxiliary unit, never sampled
XMRNauxN bn_aux aux_t VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMRNauxP bn_aux aux_t VREFP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XCNaux TOPN bn_aux sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ same unit as the array

.ends
