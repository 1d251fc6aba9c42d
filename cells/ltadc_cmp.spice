* StrongARM comparators with SR output latch, coarse and fine sizings, and the coarse input-pair dummy

.subckt ltadc_cmp_latch INP INN CLK OUTP OUTN VDD VSS
+ win=12 lin=1.25 wtail=0.5 ltail=1 wxn=2 lxn=0.5 wxp=4 lxp=0.5

* clock buffer
XCKN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one light gate for the sequencer
XCKP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCKN2 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives tail and reset gates in 1 ns
XCKP2 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tail and input pair
XTAIL TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w={wtail} l={ltail} ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}
XINP XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58}
XINN XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58}

* cross-coupled pair
XLNP LP LN XP VSS sky130_fd_pr__nfet_01v8 w={wxn} l={lxn} ad={0.29*wxn} as={0.29*wxn} pd={2*wxn+0.58} ps={2*wxn+0.58}
XLNN LN LP XN VSS sky130_fd_pr__nfet_01v8 w={wxn} l={lxn} ad={0.29*wxn} as={0.29*wxn} pd={2*wxn+0.58} ps={2*wxn+0.58}
XLPP LP LN VDD VDD sky130_fd_pr__pfet_01v8 w={wxp} l={lxp} ad={0.29*wxp} as={0.29*wxp} pd={2*wxp+0.58} ps={2*wxp+0.58}
XLPN LN LP VDD VDD sky130_fd_pr__pfet_01v8 w={wxp} l={lxp} ad={0.29*wxp} as={0.29*wxp} pd={2*wxp+0.58} ps={2*wxp+0.58}

* reset to VDD
XRLP LP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ resets 20 fF in 1 ns at least gate load
XRLN LN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRXP XP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRXN XN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The tail is reset to VDD as well, so every node behind the gates returns to one state
* and the gate charge drawn from a floating input is returned after each decision.
XRT TAIL CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters keep the SR state off the latch nodes
XIPN LPB LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal light load on LP and LN
XIPP LPB LP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILN LNB LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILP LNB LN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR SR latch, holds through reset
XSPN1 OUTP LNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the 5 fF bridge in 1 ns
XSPN2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPP1 SP LNB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSPP2 OUTP OUTN SP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSNN1 OUTN LPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNN2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNP1 SN LPB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSNP2 OUTN OUTP SN VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends ltadc_cmp_latch

* coarse: 70 um2 pair for 0.57 mV sigma, weak 1/1 tail for a long integration
.subckt ltadc_cmp_coarse INP INN CLK OUTP OUTN VDD VSS
XLATCH INP INN CLK OUTP OUTN VDD VSS ltadc_cmp_latch win=35 lin=2 wtail=1 ltail=1 wxn=3 lxn=0.5 wxp=6 lxp=0.5
.ends ltadc_cmp_coarse

* fine: 15 um2 pair for 1.2 mV sigma, about 30 fF on the fine DAC in reset
.subckt ltadc_cmp_fine INP INN CLK OUTP OUTN VDD VSS
XLATCH INP INN CLK OUTP OUTN VDD VSS ltadc_cmp_latch win=12 lin=1.25 wtail=0.5 ltail=1 wxn=2 lxn=0.5 wxp=4 lxp=0.5
.ends ltadc_cmp_fine

* coarse input pair as it sits in reset, so CDAC B carries the same gate load as CDAC A
.subckt ltadc_cmp_dummy INP INN VDD VSS
XINP VDD INP VDD VSS sky130_fd_pr__nfet_01v8 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ as the coarse pair
XINN VDD INN VDD VSS sky130_fd_pr__nfet_01v8 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
.ends ltadc_cmp_dummy
