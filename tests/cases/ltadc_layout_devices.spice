* Layout test cell: one instance of each device kind that the core's layout script draws

.subckt ltadc_layout_devices VDD VSS NS NDA NDB NGA NGB SS SD SG PS PD PG LS LD LG TS TD TG RA RB CT CB

* matched pair, two fingers a side, interleaved in one row between shorted dummies
XMA1 NDA NGA NS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair finger
XMA2 NDA NGA NS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1 NDB NGB NS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 NDB NGB NS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

XMS SD SG SS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.66 as=0.66 pd=4.66 ps=4.66 $ shortest switch

XMP PD PG PS VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ longest pfet with a model
XML LD LG LS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower finger
XMT TD TG TS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2772 as=0.2772 pd=2.5 ps=2.5 $ narrowest switch

* four 0.69 um bars in series
XR1 RA r1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XR4 r3 RB VSS sky130_fd_pr__res_high_po w=0.69 l=20

XC CT CB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ hold capacitor unit

.ends ltadc_layout_devices
