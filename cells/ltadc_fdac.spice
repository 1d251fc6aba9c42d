* Constant-total fine DAC on FP/FN with break-before-make rail switches

* one unit; the MIM top plate (c0) faces FP/FN for its smaller parasitic
.subckt ltadc_fdac_u1 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF, kT/C 0.05 LSB with 64 a side
.ends ltadc_fdac_u1

* binary groups, every unit its own instance
.subckt ltadc_fdac_u2 TOP BOT
XA TOP BOT ltadc_fdac_u1
XB TOP BOT ltadc_fdac_u1
.ends ltadc_fdac_u2
.subckt ltadc_fdac_u4 TOP BOT
XA TOP BOT ltadc_fdac_u2
XB TOP BOT ltadc_fdac_u2
.ends ltadc_fdac_u4
.subckt ltadc_fdac_u8 TOP BOT
XA TOP BOT ltadc_fdac_u4
XB TOP BOT ltadc_fdac_u4
.ends ltadc_fdac_u8
.subckt ltadc_fdac_u16 TOP BOT
XA TOP BOT ltadc_fdac_u8
XB TOP BOT ltadc_fdac_u8
.ends ltadc_fdac_u16
.subckt ltadc_fdac_u32 TOP BOT
XA TOP BOT ltadc_fdac_u16
XB TOP BOT ltadc_fdac_u16
.ends ltadc_fdac_u32

* rail switch, on while SELB is low
* The rails sit between 0.8 and 1.5 V, where the low-threshold NMOS half of a
* transmission gate hardly conducts at 1.62 V, so the switch is a PMOS alone.
.subckt ltadc_fdac_sw SELB RAIL PLATE VDD
XP RAIL SELB PLATE VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 kohm at 0.8 V and ss_cold, 3 kohm at 1.1 V
.ends ltadc_fdac_sw

.subckt ltadc_fdac_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one light gate for the sequencer
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_fdac_inv

* control input buffer: true and complement
.subckt ltadc_fdac_buf IN T C VDD VSS
XC1N C IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one light gate for the sequencer
XC1P C IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT1N T C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the reset gates
XT1P T C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends ltadc_fdac_buf

.subckt ltadc_fdac_nand3 A B C Y VDD VSS
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three switch gates in under 1 ns
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_fdac_nand3

* Selects of one bit during the search: S1B low for a set bit, S0B low for a clear one.
* Each NAND waits for the other's output to be high, so one bit's switches never overlap.
.subckt ltadc_fdac_sel BIT SRCH S1B S0B VDD VSS
XI BIT BITB VDD VSS ltadc_fdac_inv
XT BITB BITT VDD VSS ltadc_fdac_inv
X1 BITT SRCH S0B S1B VDD VSS ltadc_fdac_nand3
X0 BITB SRCH S1B S0B VDD VSS ltadc_fdac_nand3
.ends ltadc_fdac_sel

.subckt ltadc_fdac RAP RAN RBP RBN VCM FP FN FRST FZ F5 F4 F3 F2 F1 F0 VDD VSS

* FP/FN reset to VCM
XBR FRST RST RSTB VDD VSS ltadc_fdac_buf
XRPN VCM RST FP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, 30 kohm at ss_cold, little charge on FP
XRPP VCM RSTB FP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRNN VCM RST FN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRNP VCM RSTB FN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* zero and search enables
* ZEB (zero switches) falls only after SRCH has been low for a slow inverter delay, and
* SRCHB (search) falls only after ZEB is high, so the zero and search switches never overlap.
XZI FZ ZI VDD VSS ltadc_fdac_inv
XZT ZI ZT VDD VSS ltadc_fdac_inv
XZEN ZEB ZT ZE1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 14 switch gates in about 1 ns
XZEN2 ZE1 ZD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XZEP ZEB ZT VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XZEP2 ZEB ZD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSBN SRCHB ZI SB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two switch gates and one inverter
XSBN2 SB1 ZEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSBP SRCHB ZI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSBP2 SRCHB ZEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN SRCH SRCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twelve NAND inputs
XSP SRCH SRCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDN ZD SRCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gates outlast the bit NANDs
XDP ZD SRCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit selects
XD5 F5 SRCH S15 S05 VDD VSS ltadc_fdac_sel
XD4 F4 SRCH S14 S04 VDD VSS ltadc_fdac_sel
XD3 F3 SRCH S13 S03 VDD VSS ltadc_fdac_sel
XD2 F2 SRCH S12 S02 VDD VSS ltadc_fdac_sel
XD1 F1 SRCH S11 S01 VDD VSS ltadc_fdac_sel
XD0 F0 SRCH S10 S00 VDD VSS ltadc_fdac_sel

* group 32: zero on RAP, +Ra for a clear bit, +Rb for a set one
XC32P FP P32 ltadc_fdac_u32
XC32N FN M32 ltadc_fdac_u32
XS32PZ ZEB RAP P32 VDD ltadc_fdac_sw
XS32PA S05 RAP P32 VDD ltadc_fdac_sw
XS32PB S15 RBP P32 VDD ltadc_fdac_sw
XS32NZ ZEB RAP M32 VDD ltadc_fdac_sw
XS32NA S05 RAN M32 VDD ltadc_fdac_sw
XS32NB S15 RBN M32 VDD ltadc_fdac_sw

* group 16: zero on RAN, -Ra for a set bit, -Rb for a clear one
XC16P FP P16 ltadc_fdac_u16
XC16N FN M16 ltadc_fdac_u16
XS16PZ ZEB RAN P16 VDD ltadc_fdac_sw
XS16PA S14 RAN P16 VDD ltadc_fdac_sw
XS16PB S04 RBN P16 VDD ltadc_fdac_sw
XS16NZ ZEB RAN M16 VDD ltadc_fdac_sw
XS16NA S14 RAP M16 VDD ltadc_fdac_sw
XS16NB S04 RBP M16 VDD ltadc_fdac_sw

* group 8: zero on RAN, +Ra for a clear bit, +Rb for a set one
XC8P FP P8 ltadc_fdac_u8
XC8N FN M8 ltadc_fdac_u8
XS8PZ ZEB RAN P8 VDD ltadc_fdac_sw
XS8PA S03 RAP P8 VDD ltadc_fdac_sw
XS8PB S13 RBP P8 VDD ltadc_fdac_sw
XS8NZ ZEB RAN M8 VDD ltadc_fdac_sw
XS8NA S03 RAN M8 VDD ltadc_fdac_sw
XS8NB S13 RBN M8 VDD ltadc_fdac_sw

* groups 4, 2 and 1 as group 16
XC4P FP P4 ltadc_fdac_u4
XC4N FN M4 ltadc_fdac_u4
XS4PZ ZEB RAN P4 VDD ltadc_fdac_sw
XS4PA S12 RAN P4 VDD ltadc_fdac_sw
XS4PB S02 RBN P4 VDD ltadc_fdac_sw
XS4NZ ZEB RAN M4 VDD ltadc_fdac_sw
XS4NA S12 RAP M4 VDD ltadc_fdac_sw
XS4NB S02 RBP M4 VDD ltadc_fdac_sw

XC2P FP P2 ltadc_fdac_u2
XC2N FN M2 ltadc_fdac_u2
XS2PZ ZEB RAN P2 VDD ltadc_fdac_sw
XS2PA S11 RAN P2 VDD ltadc_fdac_sw
XS2PB S01 RBN P2 VDD ltadc_fdac_sw
XS2NZ ZEB RAN M2 VDD ltadc_fdac_sw
XS2NA S11 RAP M2 VDD ltadc_fdac_sw
XS2NB S01 RBP M2 VDD ltadc_fdac_sw

XC1P FP P1 ltadc_fdac_u1
XC1N FN M1 ltadc_fdac_u1
XS1PZ ZEB RAN P1 VDD ltadc_fdac_sw
XS1PA S10 RAN P1 VDD ltadc_fdac_sw
XS1PB S00 RBN P1 VDD ltadc_fdac_sw
XS1NZ ZEB RAN M1 VDD ltadc_fdac_sw
XS1NA S10 RAP M1 VDD ltadc_fdac_sw
XS1NB S00 RBP M1 VDD ltadc_fdac_sw

* fixed unit: zero on RAN, then -Rb
XCXP FP PX ltadc_fdac_u1
XCXN FN MX ltadc_fdac_u1
XSXPZ ZEB RAN PX VDD ltadc_fdac_sw
XSXPB SRCHB RBN PX VDD ltadc_fdac_sw
XSXNZ ZEB RAN MX VDD ltadc_fdac_sw
XSXNB SRCHB RBP MX VDD ltadc_fdac_sw
.ends ltadc_fdac
