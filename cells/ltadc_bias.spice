* Bias mirrors for the residue amplifiers and rail followers

* Diode of the folding sources: the same eight-segment stack as theirs, switched with the speed
* in the same way, so the mirror ratio holds in both speeds.
.subckt ltadc_bias_fold DRN GATE FAST FAST_B VDD w=9.8 l=14
XM1 n1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM2 n2 GATE n1 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM3 n2 GATE n3 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM4 n3 GATE n4 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM5 n6 GATE n5 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM6 n7 GATE n6 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM7 n8 GATE n7 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM8 DRN GATE n8 VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* fast: n2 to DRN, VDD to n4
XSF1 DRN FAST_B n2 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ the folding sources' switches, so both stacks leak alike
XSF2 n4 FAST_B VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* slow: close the chain
XSS n5 FAST n4 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends ltadc_bias_fold

.subckt ltadc_bias IBIAS SPD PBIAS PCAS PFOL VDD VSS

* speed control buffer
XSP SPD_B SPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN SPD_B SPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference diode: one unit fast, eight units slow, so every mirror below divides by 8
* without switching any of its own segments. IBIAS is also the tail gate line of the core.
XMR0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 1 uA fast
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

* folding source gate
XMNB PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3 uA fast: the diode gm against the gate line sets the settling after a speed change
XMPB PBIAS PBIAS SPD SPD_B VDD ltadc_bias_fold w=32 l=14 $ the folding sources' stack at 0.76 of their width, set by simulation for 1.2 x tail

* cascode gate, fold node 0.55 to 0.65 V under VDD
XMNC PCAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.23 uA fast
XMPC PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower source gate
XMNF PFOL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.23 uA fast
XMPF PFOL PFOL VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=4 ad=1.89 as=1.89 pd=13.58 ps=13.58 $ 8.5 times this in each follower
.ends ltadc_bias
