ltadc_core held offsets of paths A and B after a fine search, fine DAC and fine comparator on the rails, fast and slow
.param tc=250n
.param tstart=20n
.param edge=1n
.param search=1

* KLU, unlike core_offset: here it gives the figures of Sparse 1.3 within 0.6 uV at tt, ss_cold
* and ff_hot, and a little faster.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* Starting guesses for the bias lines, from the fast-mode operating point at tt
.nodeset v(ibias)=0.64 v(pbias)=0.55 v(pcas)=0.54 v(pfol)=0.75

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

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

* Cycle 11 rises at tstart: FP/FN released at the rise, hold at the fall. Speed is set in .control.
VRST frst 0 pwl(0 {vdd} {tstart} {vdd} {tstart+edge} 0)
VTRK trk 0 pwl(0 {vdd} {tstart+tc/2} {vdd} {tstart+tc/2+edge} 0)
RTRK trk trkh 50
VSPD spd 0 {vdd}

* Plates leave the zero at the rise of cycle 12, then codes 32, 48, 40, 36, 34, 33 at the rises
* of cycles 12 to 17, the path of a crossing just above code 32, in the middle of the window.
* Both inputs take the same path, so the kicks are the same in both held differences and the
* line through them moves only as far as the kicks depend on the input. With search=0 the
* plates stay on the zero for the plain held figures.
VZ fz 0 pwl(0 {vdd} {tstart+tc} {vdd} {tstart+tc+edge} {vdd*(1-search)})
VF5 f5 0 pwl(0 0 {tstart+tc} 0 {tstart+tc+edge} {vdd*search})
VF4 f4 0 pwl(0 0 {tstart+2*tc} 0 {tstart+2*tc+edge} {vdd*search} {tstart+3*tc} {vdd*search} {tstart+3*tc+edge} 0)
VF3 f3 0 pwl(0 0 {tstart+3*tc} 0 {tstart+3*tc+edge} {vdd*search} {tstart+4*tc} {vdd*search} {tstart+4*tc+edge} 0)
VF2 f2 0 pwl(0 0 {tstart+4*tc} 0 {tstart+4*tc+edge} {vdd*search} {tstart+5*tc} {vdd*search} {tstart+5*tc+edge} 0)
VF1 f1 0 pwl(0 0 {tstart+5*tc} 0 {tstart+5*tc+edge} {vdd*search} {tstart+6*tc} {vdd*search} {tstart+6*tc+edge} 0)
VF0 f0 0 pwl(0 0 {tstart+6*tc} 0 {tstart+6*tc+edge} {vdd*search})

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core
XFDAC rap ran rbp rbn vcm fp fn frst fz f5 f4 f3 f2 f1 f0 vdd 0 ltadc_fdac
XCMPF fp fn 0 cmpf cmpfn vdd 0 ltadc_cmp_fine

* top-level routes, as estimated in ltadc_analog
CWAP rap 0 20f
CWAN ran 0 20f
CWBP rbp 0 20f
CWBN rbn 0 20f
CWFP fp 0 15f
CWFN fn 0 15f
CWCMPF cmpf 0 5f

.save v(rap) v(ran) v(rbp) v(rbn)

.control
set num_threads=1

* Rails read late in cycle 17, a twentieth of a cycle before the rise of cycle 18: 1757.5 ns
* fast and 17.395 us slow. The offset is where the line through both held differences crosses
* zero, as in core_offset, and every measure has its own name. The largest step is a fiftieth
* of a cycle. A hundred and twenty-fifth, as in core_offset, cost 30% more at tt, and no printed
* offset at tt, ss_cold or ff_hot moved by more than 0.2 uV.

* fast, after the search
alter VDIF dc=-2m
tran 5n 1.77u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran sa_lo find ya at=1.7575u
meas tran sb_lo find yb at=1.7575u
alter VDIF dc=2m
tran 5n 1.77u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran sa_hi find ya at=1.7575u
meas tran sb_hi find yb at=1.7575u
let offset_a_mv = 1e3*(-2m-tran1.sa_lo*4m/(sa_hi-tran1.sa_lo))
let offset_b_mv = 1e3*(-2m-tran1.sb_lo*4m/(sb_hi-tran1.sb_lo))
let search_fast = abs(offset_a_mv-offset_b_mv)

* fast, plates on the zero
alterparam search=0
reset
alter VDIF dc=-2m
tran 5n 1.77u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran pa_lo find ya at=1.7575u
meas tran pb_lo find yb at=1.7575u
alter VDIF dc=2m
tran 5n 1.77u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran pa_hi find ya at=1.7575u
meas tran pb_hi find yb at=1.7575u
let held_a_mv = 1e3*(-2m-tran3.pa_lo*4m/(pa_hi-tran3.pa_lo))
let held_b_mv = 1e3*(-2m-tran3.pb_lo*4m/(pb_hi-tran3.pb_lo))
let plain_fast = abs(held_a_mv-held_b_mv)

* slow, plates on the zero
alterparam tc=2.5u
reset
alter VSPD dc=0
alter VDIF dc=-2m
tran 50n 17.52u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran pa_lo_slow find ya at=17.395u
meas tran pb_lo_slow find yb at=17.395u
alter VDIF dc=2m
tran 50n 17.52u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran pa_hi_slow find ya at=17.395u
meas tran pb_hi_slow find yb at=17.395u
let held_a_slow_mv = 1e3*(-2m-tran5.pa_lo_slow*4m/(pa_hi_slow-tran5.pa_lo_slow))
let held_b_slow_mv = 1e3*(-2m-tran5.pb_lo_slow*4m/(pb_hi_slow-tran5.pb_lo_slow))
let plain_slow = abs(held_a_slow_mv-held_b_slow_mv)

* slow, after the search
alterparam search=1
reset
alter VSPD dc=0
alter VDIF dc=-2m
tran 50n 17.52u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran sa_lo_slow find ya at=17.395u
meas tran sb_lo_slow find yb at=17.395u
alter VDIF dc=2m
tran 50n 17.52u
let ya = v(rap)-v(ran)
let yb = v(rbp)-v(rbn)
meas tran sa_hi_slow find ya at=17.395u
meas tran sb_hi_slow find yb at=17.395u
let offset_a_slow_mv = 1e3*(-2m-tran7.sa_lo_slow*4m/(sa_hi_slow-tran7.sa_lo_slow))
let offset_b_slow_mv = 1e3*(-2m-tran7.sb_lo_slow*4m/(sb_hi_slow-tran7.sb_lo_slow))
let search_slow = abs(offset_a_slow_mv-offset_b_slow_mv)

* gather the figures from their plots
let offset_a_mv = tran2.offset_a_mv
let offset_b_mv = tran2.offset_b_mv
let search_fast = tran2.search_fast
let held_a_mv = tran4.held_a_mv
let held_b_mv = tran4.held_b_mv
let plain_fast = tran4.plain_fast
let held_a_slow_mv = tran6.held_a_slow_mv
let held_b_slow_mv = tran6.held_b_slow_mv
let plain_slow = tran6.plain_slow

let offset_diff_mv = (search_fast+search_slow+abs(search_fast-search_slow))/2
let held_diff_mv = (plain_fast+plain_slow+abs(plain_fast-plain_slow))/2
let kick_a_mv = offset_a_mv-held_a_mv
let kick_b_mv = offset_b_mv-held_b_mv
let kick_a_slow_mv = offset_a_slow_mv-held_a_slow_mv
let kick_b_slow_mv = offset_b_slow_mv-held_b_slow_mv
print offset_diff_mv held_diff_mv
print offset_a_mv offset_b_mv offset_a_slow_mv offset_b_slow_mv
print held_a_mv held_b_mv held_a_slow_mv held_b_slow_mv
print kick_a_mv kick_b_mv kick_a_slow_mv kick_b_slow_mv
.endc
.end
