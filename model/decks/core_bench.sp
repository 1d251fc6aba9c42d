* Residue core with its bias, loaded by the fine DAC in its zero state

* Sparse 1.3, since KLU refuses .noise. Operating points of this core need gmin stepping,
* which takes fewer iterations in steps of a factor of 100.
.option sparse noinit gminfactor=100

* Supplies and bias as at the converter's pins, but for an ideal supply: through the pins'
* 1 ohm each operating point takes more gmin steps.
VDDS vdd 0 {vdd}
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* Differential inputs through the top-plate impedance. VDB is stacked on VDA, so VDA moves
* both paths and VDB alone sets the difference of path B from path A. BSW adds the table
* sweep: as VSW goes from 0 to 30 and on to 90, the input goes from zero up to +60 mV and
* down to -60 mV.
VDA vda_src 0 dc 0 ac 1 pwl(0 0 1 0)
VSW vsw 0 dc 0 pwl(0 0 1 0)
BSW vda vda_src V = pwl(v(vsw), 0, 0, 30, 60m, 90, -60m)
VDB vdb vda dc 0 pwl(0 0 1 0)
EAP inap_src vcm vda 0 0.5
EAN inan_src vcm vda 0 -0.5
EBP inbp_src vcm vdb 0 0.5
EBN inbn_src vcm vdb 0 -0.5
RAP inap_src inap 1k
RAN inan_src inan 1k
RBP inbp_src inbp 1k
RBN inbn_src inbn 1k
CAP inap vcm 12p
CAN inan vcm 12p
CBP inbp vcm 12p
CBN inbn vcm 12p

* controls: tracking, fast mode, fine DAC in reset on the differential zero
VTRKH trkh 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
VSPD spd 0 {vdd}
VFRST frst 0 {vdd}
VFZ fz 0 {vdd}

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core
XFDAC rap ran rbp rbn vcm fp fn frst fz 0 0 0 0 0 0 vdd 0 ltadc_fdac
