* Bias mirrors for the residue amplifiers and rail followers

.subckt ltadc_bias IBIAS SPD PBIAS PCAS PFOL VDD VSS

* speed control buffer
XSP SPD_B SPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN SPD_B SPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference diode: one unit fast, eight units slow, so every mirror below divides by 8
* without switching any of its own segments. IBIAS is also the tail gate line of the core.
* unit, 1 uA fast
XMR0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR1 D1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2 D2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR3 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR4 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR5 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR6 D6 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR7 D7 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1 D1 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 D2 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 D3 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 D4 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 D5 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 D6 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 D7 SPD_B IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding source gate, 2 uA fast so the 30 pF line settles in 20 us
XMNB PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 17/40, fold sources run 2.35 times this current
XMPB1 PBIAS PBIAS MIDB VDD sky130_fd_pr__pfet_01v8 w=17 l=20 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMPB2 MIDB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=17 l=20 ad=4.93 as=4.93 pd=34.58 ps=34.58

* cascode gate, 0.5 uA fast
XMNC PCAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long diode puts the fold node 0.65 V under VDD
XMPC PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower source gate, 0.5 uA fast
XMNF PFOL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.5 times this current in each follower
XMPF PFOL PFOL VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends ltadc_bias
