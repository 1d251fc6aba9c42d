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

* rail switch, on only after its select has been high for about 2 ns
.subckt ltadc_fdac_sw SEL RAIL PLATE VDD VSS
XD1N SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gates set the turn-on delay
XD1P SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N SELD SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P SELD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAN1 ENB SEL NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAN2 NA SELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAP1 ENB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAP2 ENB SELD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Low-threshold devices, because a standard pair at ss_cold and 1.62 V reads 450 kohm at the 0.9 V rails.
XTGN RAIL EN PLATE VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 14 kohm at ss_cold, below the rail's 20 kohm
XTGP RAIL ENB PLATE VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends ltadc_fdac_sw

* control input buffer: true and complement
.subckt ltadc_fdac_buf IN T C VDD VSS
XC1N C IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one light gate for the sequencer
XC1P C IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT1N T C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fans out to about 10 gates
XT1P T C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends ltadc_fdac_buf

* bit decode: S1 while FZ low and the bit set, S0 while FZ low and the bit clear
.subckt ltadc_fdac_dec B BB ZB S1 N1 S0 N0 VDD VSS
XN1A N1 ZB M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1B M1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1A N1 ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1B N1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N S1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P S1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0A N0 ZB M0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0B M0 BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0A N0 ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0B N0 BB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0N S0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P S0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ltadc_fdac_dec

.subckt ltadc_fdac RAP RAN RBP RBN VCM FP FN FRST FZ F5 F4 F3 F2 F1 F0 VDD VSS

* control buffers
XBR FRST RST RSTB VDD VSS ltadc_fdac_buf
XBZ FZ Z ZB VDD VSS ltadc_fdac_buf
XB5 F5 B5 BB5 VDD VSS ltadc_fdac_buf
XB4 F4 B4 BB4 VDD VSS ltadc_fdac_buf
XB3 F3 B3 BB3 VDD VSS ltadc_fdac_buf
XB2 F2 B2 BB2 VDD VSS ltadc_fdac_buf
XB1 F1 B1 BB1 VDD VSS ltadc_fdac_buf
XB0 F0 B0 BB0 VDD VSS ltadc_fdac_buf

* FP/FN reset to VCM
XRPN VCM RST FP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, 30 kohm at ss_cold, little charge on FP
XRPP VCM RSTB FP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRNN VCM RST FN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRNP VCM RSTB FN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* decode
XD5 B5 BB5 ZB S15 N15 S05 N05 VDD VSS ltadc_fdac_dec
XD4 B4 BB4 ZB S14 N14 S04 N04 VDD VSS ltadc_fdac_dec
XD3 B3 BB3 ZB S13 N13 S03 N03 VDD VSS ltadc_fdac_dec
XD2 B2 BB2 ZB S12 N12 S02 N02 VDD VSS ltadc_fdac_dec
XD1 B1 BB1 ZB S11 N11 S01 N01 VDD VSS ltadc_fdac_dec
XD0 B0 BB0 ZB S10 N10 S00 N00 VDD VSS ltadc_fdac_dec

* group 32: zero on RAP, then +Ra or +Rb
XC32P FP P32 ltadc_fdac_u32
XC32N FN M32 ltadc_fdac_u32
XS32PA N15 RAP P32 VDD VSS ltadc_fdac_sw
XS32PB S15 RBP P32 VDD VSS ltadc_fdac_sw
XS32NZ Z RAP M32 VDD VSS ltadc_fdac_sw
XS32NA S05 RAN M32 VDD VSS ltadc_fdac_sw
XS32NB S15 RBN M32 VDD VSS ltadc_fdac_sw

* group 16: zero on RAN, then -Rb or -Ra
XC16P FP P16 ltadc_fdac_u16
XC16N FN M16 ltadc_fdac_u16
XS16PA N04 RAN P16 VDD VSS ltadc_fdac_sw
XS16PB S04 RBN P16 VDD VSS ltadc_fdac_sw
XS16NZ Z RAN M16 VDD VSS ltadc_fdac_sw
XS16NB S04 RBP M16 VDD VSS ltadc_fdac_sw
XS16NA S14 RAP M16 VDD VSS ltadc_fdac_sw

* group 8: zero on RAN, then +Ra or +Rb
XC8P FP P8 ltadc_fdac_u8
XC8N FN M8 ltadc_fdac_u8
XS8PZ Z RAN P8 VDD VSS ltadc_fdac_sw
XS8PA S03 RAP P8 VDD VSS ltadc_fdac_sw
XS8PB S13 RBP P8 VDD VSS ltadc_fdac_sw
XS8NA N13 RAN M8 VDD VSS ltadc_fdac_sw
XS8NB S13 RBN M8 VDD VSS ltadc_fdac_sw

* group 4
XC4P FP P4 ltadc_fdac_u4
XC4N FN M4 ltadc_fdac_u4
XS4PA N02 RAN P4 VDD VSS ltadc_fdac_sw
XS4PB S02 RBN P4 VDD VSS ltadc_fdac_sw
XS4NZ Z RAN M4 VDD VSS ltadc_fdac_sw
XS4NB S02 RBP M4 VDD VSS ltadc_fdac_sw
XS4NA S12 RAP M4 VDD VSS ltadc_fdac_sw

* group 2
XC2P FP P2 ltadc_fdac_u2
XC2N FN M2 ltadc_fdac_u2
XS2PA N01 RAN P2 VDD VSS ltadc_fdac_sw
XS2PB S01 RBN P2 VDD VSS ltadc_fdac_sw
XS2NZ Z RAN M2 VDD VSS ltadc_fdac_sw
XS2NB S01 RBP M2 VDD VSS ltadc_fdac_sw
XS2NA S11 RAP M2 VDD VSS ltadc_fdac_sw

* group 1
XC1P FP P1 ltadc_fdac_u1
XC1N FN M1 ltadc_fdac_u1
XS1PA N00 RAN P1 VDD VSS ltadc_fdac_sw
XS1PB S00 RBN P1 VDD VSS ltadc_fdac_sw
XS1NZ Z RAN M1 VDD VSS ltadc_fdac_sw
XS1NB S00 RBP M1 VDD VSS ltadc_fdac_sw
XS1NA S10 RAP M1 VDD VSS ltadc_fdac_sw

* fixed unit: zero on RAN, then -Rb
XCXP FP PX ltadc_fdac_u1
XCXN FN MX ltadc_fdac_u1
XSXPZ Z RAN PX VDD VSS ltadc_fdac_sw
XSXPB ZB RBN PX VDD VSS ltadc_fdac_sw
XSXNZ Z RAN MX VDD VSS ltadc_fdac_sw
XSXNB ZB RBP MX VDD VSS ltadc_fdac_sw
.ends ltadc_fdac
