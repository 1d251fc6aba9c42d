* Residue amplifiers A and B with hold switches and rail followers

* Load resistor: eight equal segments, two series pairs in parallel when FAST is high and all
* eight in series otherwise. Its top follows the output up to about 0.8 V, where an NMOS alone
* conducts poorly at 1.62 V, so the top switch is a transmission gate.
.subckt ltadc_core_load TOP BOT FAST FAST_B VDD VSS w=0.69 l=430
XR1 TOP n1 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR5 n5 n6 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR6 n6 n7 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR7 n7 n8 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR8 n8 BOT VSS sky130_fd_pr__res_high_po w={w} l={l}

* fast: n2 to BOT, n4 to TOP
XMF1 n2 FAST BOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~400 ohm, under 0.3% of a segment
XMF2 TOP FAST n4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 TOP FAST_B n4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow: close the chain
XMS n4 FAST_B n5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ltadc_core_load

* Folding source, switched like the load: W/L of one segment when FAST is high and an eighth
* of it otherwise, so the overdrive and gm/I stay the same at an eighth of the current.
.subckt ltadc_core_fold DRN GATE FAST FAST_B VDD w=42 l=14
XM1 n1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM2 n2 GATE n1 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM3 n2 GATE n3 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM4 n3 GATE n4 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM5 n6 GATE n5 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM6 n7 GATE n6 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM7 n8 GATE n7 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM8 DRN GATE n8 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* Speed switches. At 0.15 um an open switch leaked 1.9 nA into the 0.54 uA slow-mode source at
* ff_hot, enough to spread A and B by 0.14 mV; at 0.5 um it leaks femtoamperes.
* fast: n2 to DRN, VDD to n4
XSF1 DRN FAST_B n2 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ on-resistance of the former 2/0.15, a few kohm against 1/gm near 40 kohm
XSF2 n4 FAST_B VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* slow: close the chain
XSS n5 FAST n4 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends ltadc_core_fold

.subckt ltadc_core_amp INP INN OUTP OUTN IBIAS PBIAS PCAS FAST FAST_B VDD VSS

* Input pair, three fingers a side. No degeneration, so R_L and with it every current source's
* share stay small for the gain.
XM1A FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58 $ 2250 um2 a side, weak inversion, 0.07 mV
XM1B FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM1C FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2A FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2B FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2C FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58

* tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=12 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 3.6 uA fast, long so it barely grows with Vds

* folding sources
XFP FOLDP PBIAS FAST FAST_B VDD ltadc_core_fold w=42 l=14 $ 1.19 to 1.21 x tail, gm/I near 5/V, 2350 um2 fast and 4700 um2 slow
XFN FOLDN PBIAS FAST FAST_B VDD ltadc_core_fold w=42 l=14

* cascodes
XMCP OUTP PCAS FOLDP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold for headroom under the fold node
XMCN OUTN PCAS FOLDN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Loads. The output sits at I_load * R_L, near 0.5 V, with no sinks: a sink's current would
* refer its mismatch through R_L like a folding source.
XLP OUTP VSS FAST FAST_B VDD VSS ltadc_core_load w=0.69 l=430 $ about 225 kohm fast, 1.8 Mohm slow: gain 7.6 and 8.3 at tt
XLN OUTN VSS FAST FAST_B VDD VSS ltadc_core_load w=0.69 l=430
.ends ltadc_core_amp

.subckt ltadc_core_track OUT RAIL TRK TRK_B PFOL VDD VSS

* Hold switch. An outlying output reaches 1.0 V at ss_cold, where a standard PMOS barely
* conducts and the follower gate recovered through it at 0.15 V/us, so the PMOS half is LVT.
* The amplifier tracks the next input during the fine search. Through a single gate about 0.14%
* of its swing reached the hold node, so each half is two gates in series, and while holding
* their middle node sits on the rail rather than a supply, which keeps the inner gates from
* leaking off the hold node.
XSN1 OUT TRK MID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series add a few kohm to 225 kohm
XSN2 MID TRK HOLD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1 OUT TRK_B MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 MID TRK_B HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSM MID TRK RAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the hold PMOS; 1.2 V of drive, little charge to carry

* The follower gates (about 0.45 pF) are the hold capacitance. A MIM unit beside them only
* lengthened the hold time constant, which already reaches 145 ns at ss_cold.

* The follower bulk sits on VDD. With the bulk on the source, its gate capacitance coupled
* half of every fine DAC kick onto the hold node and the rail took 200 ns to recover. The
* body effect costs 15% of follower gain and lifts the rail by about 0.1 V.
XMF1 VSS HOLD RAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ three fingers, 360 um2 for 0.57 mV; wide so it stays in weak inversion
XMF2 VSS HOLD RAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMF3 VSS HOLD RAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMS RAIL PFOL VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 3 uA, so a fine DAC kick settles to 0.01 LSB in 120 ns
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
