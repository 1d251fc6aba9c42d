* Residue amplifiers A and B with hold capacitors and rail followers

* Eight equal segments: two series pairs in parallel when FAST is high, all eight in series otherwise.
.subckt ltadc_core_seg TOP BOT FAST FAST_B VSS w=0.69 l=534
XR1 TOP n1 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR5 n5 n6 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR6 n6 n7 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR7 n7 n8 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR8 n8 BOT VSS sky130_fd_pr__res_high_po w={w} l={l}

* fast: n2 to BOT, n4 to TOP
XMF1 n2 FAST BOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ~400 ohm, under 0.2% of a segment
XMF2 TOP FAST n4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow: close the chain
XMS n4 FAST_B n5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ltadc_core_seg

.subckt ltadc_core_amp INP INN OUTP OUTN IBIAS PBIAS PCAS FAST FAST_B VDD VSS

* input pair, three fingers a side (2250 um2 a side, weak inversion, 0.07 mV each)
XM1A FOLDN INP SRCP VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM1B FOLDN INP SRCP VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM1C FOLDN INP SRCP VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2A FOLDP INN SRCN VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2B FOLDP INN SRCN VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2C FOLDP INN SRCN VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58

* Degeneration of about 0.6/gm in both speeds keeps the interpolation error near 0.03 LSB.
XDP SRCP TAIL FAST FAST_B VSS ltadc_core_seg w=2.85 l=95
XDN SRCN TAIL FAST FAST_B VSS ltadc_core_seg w=2.85 l=95

* tail, 4.5 uA fast (Vdsat 0.1 V for headroom at ss_cold)
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=12 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Folding sources carry 1.05 times the tail, so a saturated pair does not pull its fold node
* into triode. Two devices in series make one 40/40 source (1600 um2, Vov 0.35 V fast).
XMFP1 FOLDP PBIAS MIDP VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFP2 MIDP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFN1 FOLDN PBIAS MIDN VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFN2 MIDN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascodes, low threshold for headroom under the fold node
XMCP OUTP PCAS FOLDP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN OUTN PCAS FOLDN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads, 252 kohm fast and 2 Mohm slow for a gain near 8
XLP OUTP VSS FAST FAST_B VSS ltadc_core_seg w=0.69 l=534
XLN OUTN VSS FAST FAST_B VSS ltadc_core_seg w=0.69 l=534
.ends ltadc_core_amp

* The follower bulk sits on its own source, so its gate load on the hold node is bootstrapped
* and the rail stays near 1.1 V. Its gate capacitance still couples rail kicks onto the hold node.
.subckt ltadc_core_track OUT RAIL TRK TRK_B PFOL VDD VSS

* hold switch, both types for 0.1 to 0.9 V
XSN OUT TRK HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP OUT TRK_B HOLD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.4 pF, kT/C 0.02 LSB at the input
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* follower in weak inversion, 1.75 uA fast
XMF VSS HOLD RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* source, 256 um2 so its mismatch moves the rail by 0.2 mV
XMS RAIL PFOL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ltadc_core_track

.subckt ltadc_core INAP INAN INBP INBN RAP RAN RBP RBN TRKH SPD IBIAS PBIAS PCAS PFOL VDD VSS

* control buffers
XTP1 TRKH_B TRKH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN1 TRKH_B TRKH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 TRK TRKH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN2 TRK TRKH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 FAST_B SPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN1 FAST_B SPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 FAST FAST_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN2 FAST FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifiers
XAMPA INAP INAN OAP OAN IBIAS PBIAS PCAS FAST FAST_B VDD VSS ltadc_core_amp
XAMPB INBP INBN OBP OBN IBIAS PBIAS PCAS FAST FAST_B VDD VSS ltadc_core_amp

* hold and rails
XTAP OAP RAP TRK TRKH_B PFOL VDD VSS ltadc_core_track
XTAN OAN RAN TRK TRKH_B PFOL VDD VSS ltadc_core_track
XTBP OBP RBP TRK TRKH_B PFOL VDD VSS ltadc_core_track
XTBN OBN RBN TRK TRKH_B PFOL VDD VSS ltadc_core_track
.ends ltadc_core
