ltadc_core input-referred offsets of paths A and B and their difference, fast and slow

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* controls: tracking, speed set in .control
VTRK trkh 0 {vdd}
VSPD spd 0 {vdd}

* both paths get the same differential input through the CDAC top-plate impedance
VDIF vd 0 0
EAP inap_src vcm vd 0 0.5
EAN inan_src vcm vd 0 -0.5
EBP inbp_src vcm vd 0 0.5
EBN inbn_src vcm vd 0 -0.5
RAP inap_src inap 1k
RAN inan_src inan 1k
RBP inbp_src inbp 1k
RBN inbn_src inbn 1k
CAP inap vcm 12p
CAN inan vcm 12p
CBP inbp vcm 12p
CBN inbn vcm 12p

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core

.save v(vd) v(rap) v(ran) v(rbp) v(rbn)

.control
set num_threads=1

* fast sweep; a crossing that is not found leaves its figure unprinted
dc VDIF -8m 8m 0.2m
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas dc zero_a find v(vd) when ya=0
meas dc zero_b find v(vd) when yb=0
meas dc ya_hi find ya at=4m
meas dc ya_lo find ya at=-4m
meas dc yb_hi find yb at=4m
meas dc yb_lo find yb at=-4m
let gain_a = (ya_hi-ya_lo)/8m
let gain_b = (yb_hi-yb_lo)/8m
let offset_a_mv = 1e3*zero_a
let offset_b_mv = 1e3*zero_b
let diff_fast = abs(offset_a_mv-offset_b_mv)

* slow sweep
alter VSPD dc=0
dc VDIF -8m 8m 0.2m
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas dc zero_a_slow find v(vd) when ya=0
meas dc zero_b_slow find v(vd) when yb=0
meas dc ya_hi_slow find ya at=4m
meas dc ya_lo_slow find ya at=-4m
meas dc yb_hi_slow find yb at=4m
meas dc yb_lo_slow find yb at=-4m
let gain_a_slow = (ya_hi_slow-ya_lo_slow)/8m
let gain_b_slow = (yb_hi_slow-yb_lo_slow)/8m
let offset_a_slow_mv = 1e3*zero_a_slow
let offset_b_slow_mv = 1e3*zero_b_slow
let diff_slow = abs(offset_a_slow_mv-offset_b_slow_mv)

* fast figures come back from the first sweep's plot
let diff_fast = dc1.diff_fast
let gain_a = dc1.gain_a
let gain_b = dc1.gain_b
let offset_a_mv = dc1.offset_a_mv
let offset_b_mv = dc1.offset_b_mv
let offset_diff_mv = (diff_fast+diff_slow+abs(diff_fast-diff_slow))/2
print offset_diff_mv gain_a gain_b gain_a_slow gain_b_slow
print offset_a_mv offset_b_mv offset_a_slow_mv offset_b_slow_mv
.endc
.end
