* Residue amplifiers A and B with hold capacitors and rail followers

* Degeneration resistor: eight equal segments, two series pairs in parallel when FAST is high
* and all eight in series otherwise. Its top sits near 0.35 V, so plain NMOS switches do.
.subckt ltadc_core_seg TOP BOT FAST FAST_B VSS w=2.85 l=95
XR1 TOP n1 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR5 n5 n6 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR6 n6 n7 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR7 n7 n8 VSS sky130_fd_pr__res_high_po w={w} l={l}
XR8 n8 BOT VSS sky130_fd_pr__res_high_po w={w} l={l}

* fast: n2 to BOT, n4 to TOP
XMF1 n2 FAST BOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~400 ohm, under 0.2% of a segment
XMF2 TOP FAST n4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow: close the chain
XMS n4 FAST_B n5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ltadc_core_seg

* Load resistor, the same eight segments. Its top follows the output up to 1.4 V, where an NMOS
* alone opens at 1.62 V and halves the load, so the top switch is a transmission gate.
.subckt ltadc_core_load TOP BOT FAST FAST_B VDD VSS w=0.69 l=650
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
XMF2 TOP FAST n4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 TOP FAST_B n4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow: close the chain
XMS n4 FAST_B n5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ltadc_core_load

.subckt ltadc_core_amp INP INN OUTP OUTN IBIAS KBIAS PBIAS PCAS FAST FAST_B VDD VSS

* input pair, three fingers a side
XM1A FOLDN INP SRCP VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58 $ 2250 um2 a side, weak inversion, 0.07 mV
XM1B FOLDN INP SRCP VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM1C FOLDN INP SRCP VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2A FOLDP INN SRCN VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2B FOLDP INN SRCN VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
XM2C FOLDP INN SRCN VSS sky130_fd_pr__nfet_01v8 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58

* degeneration, about 0.5/gm in both speeds for 0.05 LSB of interpolation error
XDP SRCP TAIL FAST FAST_B VSS ltadc_core_seg w=2.85 l=95
XDN SRCN TAIL FAST FAST_B VSS ltadc_core_seg w=2.85 l=95

* tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=12 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 3.6 uA fast, long so it barely grows with Vds

* folding sources
XMFP FOLDP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 1.2 to 1.26 x tail over corners, 2400 um2
XMFN FOLDN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58

* cascodes
XMCP OUTP PCAS FOLDP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold for headroom under the fold node
XMCN OUTN PCAS FOLDN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The fold surplus is drawn off below the cascodes, so the fold nodes keep their current when
* the pair is fully steered while the output common mode stays near 0.4 V. A starved output
* sits near 0 V, where a stacked sink would take microseconds to restore its inner nodes.
XKP OUTP KBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.9 uA, 640 um2 for offset
XKN OUTN KBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58

* loads, 340 kohm fast and 2.7 Mohm slow
XLP OUTP VSS FAST FAST_B VDD VSS ltadc_core_load w=0.69 l=650
XLN OUTN VSS FAST FAST_B VDD VSS ltadc_core_load w=0.69 l=650
.ends ltadc_core_amp

.subckt ltadc_core_track OUT RAIL TRK TRK_B PFOL VDD VSS

* hold switch, both types for 0.1 to 1.4 V
XSN OUT TRK HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP OUT TRK_B HOLD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.1 pF plus about 0.1 pF of follower gate, kT/C 0.02 LSB at the input
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* The follower bulk sits on VDD. With the bulk on the source, its gate capacitance coupled
* half of every fine DAC kick onto the hold node and the rail took 200 ns to recover. The
* body effect costs 15% of follower gain and lifts the rail by about 0.1 V.
XMF VSS HOLD RAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion, 1.4 mV sigma
XMS RAIL PFOL VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 2 uA, slews a 60 mV kick in 20 ns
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

* Sink gate line. It has its own diode because a sink that enters triode kicks its gate, and
* on the IBIAS line that kick moved the tail current, and so the gain, for microseconds.
XMPK KBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=20 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ 0.22 uA fast
XMNK KBIAS KBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8.8 l=20 ad=2.55 as=2.55 pd=18.38 ps=18.38 $ sinks run 4 times this

* amplifiers
XAMPA INAP INAN OAP OAN IBIAS KBIAS PBIAS PCAS FAST FAST_B VDD VSS ltadc_core_amp
XAMPB INBP INBN OBP OBN IBIAS KBIAS PBIAS PCAS FAST FAST_B VDD VSS ltadc_core_amp

* hold and rails
XTAP OAP RAP TRK TRKH_B PFOL VDD VSS ltadc_core_track
XTAN OAN RAN TRK TRKH_B PFOL VDD VSS ltadc_core_track
XTBP OBP RBP TRK TRKH_B PFOL VDD VSS ltadc_core_track
XTBN OBN RBN TRK TRKH_B PFOL VDD VSS ltadc_core_track
.ends ltadc_core
