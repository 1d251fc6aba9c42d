* Analog top on the converter's pin sources, every control from its own source
*
* The DC values hold the state after sampling: top plates released, input switches open,
* every group on its first reference, hold switches tracking, FP/FN released with the plates
* on the differential zero. A deck that needs a sequence gives the PWL part.

* Newton's first run fails on this netlist once IBIAS has the pin's 10 Mohm, so operating
* points go straight to gmin stepping, in steps of a factor of 100.
.option noinit noopiter gminfactor=100

* The supply is ideal, since through the pins' 1 ohm each operating point takes more gmin steps.
VDDS vdd 0 {vdd}
VRPS vrefp_src 0 {vrefp}
RRP vrefp_src vrefp 100
VRNS vrefn_src 0 {vrefn}
RRN vrefn_src vrefn 100
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k
VIPS vinp_src 0 {vcm}
RIP vinp_src vinp 1k
VINS vinn_src 0 {vcm}
RIN vinn_src vinn 1k
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p

* sampling phases and fine reset
VRST rst 0 dc 0 pwl(0 0 1 0)
VTRK trk 0 dc 0 pwl(0 0 1 0)
VFRST frst 0 dc 0 pwl(0 0 1 0)

* coarse search, hold, fine search and speed
VUP1 up1 0 0
VUP2 up2 0 0
VUP3 up3 0 0
VUP4 up4 0 0
VUP5 up5 0 0
VDN1 dn1 0 0
VDN2 dn2 0 0
VDN3 dn3 0 0
VDN4 dn4 0 0
VDN5 dn5 0 0
VDN6 dn6 0 0
VAUX aux 0 0
VCKC ckc 0 0
VTRKH trkh 0 {vdd}
VFZ fz 0 {vdd}
VF5 f5 0 0
VF4 f4 0 0
VF3 f3 0 0
VF2 f2 0 0
VF1 f1 0 0
VF0 f0 0 0
VCKF ckf 0 0
VSPD spd 0 {vdd}

XADC vdd 0 vinp vinn vrefp vrefn vcm ibias
+ rst trk up1 up2 up3 up4 up5 dn1 dn2 dn3 dn4 dn5 dn6 aux ckc trkh frst fz f5 f4 f3 f2 f1 f0 ckf spd
+ cmpc cmpf ltadc_analog

* Holds for the floating nodes, open until a deck closes them: 1 ohm to VCM in DC and an
* open circuit in AC, so an operating point exists and the small-signal weights are unloaded.
VHOLD vhold 0 {vcm}
RHAP xadc.ap vhold 1e15 ac=1e15
RHAN xadc.an vhold 1e15 ac=1e15
RHBP xadc.bp vhold 1e15 ac=1e15
RHBN xadc.bn vhold 1e15 ac=1e15
RHFP xadc.fp vhold 1e15 ac=1e15
RHFN xadc.fn vhold 1e15 ac=1e15
