* Coarse and fine comparators, each on about the capacitance of the node it sits on

* Sparse 1.3, because the noise deck runs .noise on this netlist.
.option sparse noinit

VDDS vdd 0 {vdd}
VCMS vcm 0 {vcm}
VCK clk 0 dc 0 pwl(0 0 1 0)

* Differential inputs through noiseless 10 Mohm: the operating point sets them, and for the
* tens of nanoseconds of a decision they float on the CDAC top plate (18 pF) and on FP/FN
* (0.65 pF), as in the converter. In AC and noise the resistors are 1 ohm, so the sources
* drive the gates and the input-referred noise needs no correction.
VDC vdc 0 dc 0 ac 1
ECP cinp_src vcm vdc 0 0.5
ECN cinn_src vcm vdc 0 -0.5
RCP cinp_src cinp 10meg ac=1 noisy=0
RCN cinn_src cinn 10meg ac=1 noisy=0
CCP cinp 0 18p
CCN cinn 0 18p
VDF vdf 0 dc 0 ac 1
EFP finp_src vcm vdf 0 0.5
EFN finn_src vcm vdf 0 -0.5
RFP finp_src finp 10meg ac=1 noisy=0
RFN finn_src finn 10meg ac=1 noisy=0
CFP finp 0 0.65p
CFN finn 0 0.65p

XCMPC cinp cinn clk coutp coutn vdd 0 ltadc_cmp_coarse
XCMPF finp finn clk foutp foutn vdd 0 ltadc_cmp_fine
COCP coutp 0 5f
COFP foutp 0 5f
