ltadc_core input-referred offsets of paths A and B and their difference, DC and held, fast and slow
* Sparse 1.3 even where the configuration selects KLU, which found a false operating point in
* fast mode on the core schematic.
.option sparse reltol=1e-5 abstol=1e-12 vntol=1e-8
.param thold=50n

* Starting guesses for the bias lines, from the fast-mode operating point at tt. The 10 Mohm of
* the IBIAS pin leaves Newton's first try without them to fail at every operating point.
.nodeset v(ibias)=0.64 v(pbias)=0.55 v(pcas)=0.54 v(pfol)=0.75

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* Tracking at DC and at the start of each transient, hold from thold on. Speed is set in .control.
VTRK trk 0 pwl(0 {vdd} {thold} {vdd} {thold+1n} 0)
RTRK trk trkh 50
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

* fine DAC load on each rail
CLAP rap 0 0.4p
CLAN ran 0 0.4p
CLBP rbp 0 0.4p
CLBN rbn 0 0.4p

.save v(vd) v(rap) v(ran) v(rbp) v(rbn)

.control
set num_threads=1

* Every measure has its own name, so a value that is not found stops the run instead of
* leaving an earlier value behind.

* The DC offset is where the line through the outputs at -4 and +4 mV crosses zero, as for
* the held rails. Every point of a sweep of the extracted core needs gmin stepping, and on
* six runs (three corners, three samples) this two-point line moved no offset by more than
* 0.4 uV from the zero crossing of a 1 mV sweep, in about a third of the time.

* fast, DC
dc VDIF -4m 4m 8m
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas dc ya_hi find ya at=4m
meas dc ya_lo find ya at=-4m
meas dc yb_hi find yb at=4m
meas dc yb_lo find yb at=-4m
let gain_a = (ya_hi-ya_lo)/8m
let gain_b = (yb_hi-yb_lo)/8m
let zero_a = -4m-ya_lo*8m/(ya_hi-ya_lo)
let zero_b = -4m-yb_lo*8m/(yb_hi-yb_lo)
let offset_a_mv = 1e3*zero_a
let offset_b_mv = 1e3*zero_b
let diff_fast = abs(offset_a_mv-offset_b_mv)

* Held rails: two inputs 4 mV apart, hold at thold, rails read 1.5 cycles later. The
* offset is where the line through both held differences crosses zero.
alter VDIF dc=-2m
tran 2n 450n
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran ha_lo find ya at=425n
meas tran hb_lo find yb at=425n
alter VDIF dc=2m
tran 2n 450n
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran ha_hi find ya at=425n
meas tran hb_hi find yb at=425n
let held_a_mv = 1e3*(-2m-tran1.ha_lo*4m/(ha_hi-tran1.ha_lo))
let held_b_mv = 1e3*(-2m-tran1.hb_lo*4m/(hb_hi-tran1.hb_lo))
let held_diff = abs(held_a_mv-held_b_mv)

* slow, DC
alter VSPD dc=0
alter VDIF dc=0
dc VDIF -4m 4m 8m
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas dc ya_hi_slow find ya at=4m
meas dc ya_lo_slow find ya at=-4m
meas dc yb_hi_slow find yb at=4m
meas dc yb_lo_slow find yb at=-4m
let gain_a_slow = (ya_hi_slow-ya_lo_slow)/8m
let gain_b_slow = (yb_hi_slow-yb_lo_slow)/8m
let zero_a_slow = -4m-ya_lo_slow*8m/(ya_hi_slow-ya_lo_slow)
let zero_b_slow = -4m-yb_lo_slow*8m/(yb_hi_slow-yb_lo_slow)
let offset_a_slow_mv = 1e3*zero_a_slow
let offset_b_slow_mv = 1e3*zero_b_slow
let diff_slow = abs(offset_a_slow_mv-offset_b_slow_mv)

* slow, held: the same edge, read 1.5 slow cycles later
alter VDIF dc=-2m
tran 20n 3.9u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran ha_lo_slow find ya at=3.8u
meas tran hb_lo_slow find yb at=3.8u
alter VDIF dc=2m
tran 20n 3.9u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran ha_hi_slow find ya at=3.8u
meas tran hb_hi_slow find yb at=3.8u
let held_a_slow_mv = 1e3*(-2m-tran3.ha_lo_slow*4m/(ha_hi_slow-tran3.ha_lo_slow))
let held_b_slow_mv = 1e3*(-2m-tran3.hb_lo_slow*4m/(hb_hi_slow-tran3.hb_lo_slow))
let held_diff_slow = abs(held_a_slow_mv-held_b_slow_mv)

* gather the figures from their plots
let diff_fast = dc1.diff_fast
let gain_a = dc1.gain_a
let gain_b = dc1.gain_b
let offset_a_mv = dc1.offset_a_mv
let offset_b_mv = dc1.offset_b_mv
let held_a_mv = tran2.held_a_mv
let held_b_mv = tran2.held_b_mv
let held_diff = tran2.held_diff
let diff_slow = dc2.diff_slow
let gain_a_slow = dc2.gain_a_slow
let gain_b_slow = dc2.gain_b_slow
let offset_a_slow_mv = dc2.offset_a_slow_mv
let offset_b_slow_mv = dc2.offset_b_slow_mv

let dc_diff_mv = (diff_fast+diff_slow+abs(diff_fast-diff_slow))/2
let held_diff_mv = (held_diff+held_diff_slow+abs(held_diff-held_diff_slow))/2
let offset_diff_mv = (dc_diff_mv+held_diff_mv+abs(dc_diff_mv-held_diff_mv))/2
print offset_diff_mv dc_diff_mv held_diff_mv gain_a gain_b gain_a_slow gain_b_slow
print offset_a_mv offset_b_mv offset_a_slow_mv offset_b_slow_mv
print held_a_mv held_b_mv held_a_slow_mv held_b_slow_mv
.endc
.end
