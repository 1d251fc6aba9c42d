ltadc_fdac transfer against a_f*S(c)/64 and settling after each plate switch

.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* supplies and references
VDDA vdda 0 {vdd}
VCMS vcms 0 {vcm}
RCM vcms vcm 1k

* ideal rails through 20 kohm: Ra = 0.16 V, Rb = -0.02 V about VCM
VAP sap 0 {vcm+0.08}
VAN san 0 {vcm-0.08}
VBP sbp 0 {vcm-0.01}
VBN sbn 0 {vcm+0.01}
RAP sap rap 20k
RAN san ran 20k
RBP sbp rbp 20k
RBN sbn rbn 20k

* sequence: FRST falls at 100 ns, FZ at 350 ns, then one code a cycle
VRST frst 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)
VFZ fz 0 pwl(0 {vdd} 349.5n {vdd} 350.5n 0)
VF5 f5 0 pwl(0 0 349.5n 0 350.5n {vdd} 599.5n {vdd} 600.5n 0 849.5n 0 850.5n {vdd} 1099.5n {vdd} 1100.5n 0 1349.5n 0 1350.5n {vdd} 1599.5n {vdd} 1600.5n 0 1849.5n 0 1850.5n {vdd})
VF4 f4 0 pwl(0 0 849.5n 0 850.5n {vdd} 1349.5n {vdd} 1350.5n 0 1599.5n 0 1600.5n {vdd} 1849.5n {vdd} 1850.5n 0)
VF3 f3 0 pwl(0 0 849.5n 0 850.5n {vdd} 1599.5n {vdd} 1600.5n 0 1849.5n 0 1850.5n {vdd})
VF2 f2 0 pwl(0 0 849.5n 0 850.5n {vdd} 1099.5n {vdd} 1100.5n 0 1599.5n 0 1600.5n {vdd} 1849.5n {vdd} 1850.5n 0)
VF1 f1 0 pwl(0 0 849.5n 0 850.5n {vdd} 1099.5n {vdd} 1100.5n 0 1849.5n 0 1850.5n {vdd})
VF0 f0 0 pwl(0 0 849.5n 0 850.5n {vdd} 1099.5n {vdd} 1100.5n 0 1599.5n 0 1600.5n {vdd} 1849.5n {vdd} 1850.5n 0 2099.5n 0 2100.5n {vdd})

* fine comparator fires at each following fall
VCK ck 0 pulse(0 {vdd} 474.5n 1n 1n 124n 250n)
RCK ck clk 50

XDAC rap ran rbp rbn vcm fp fn frst fz f5 f4 f3 f2 f1 f0 vdda 0 ltadc_fdac
VDDC vddc 0 {vdd}
XCMP fp fn clk outp outn vddc 0 ltadc_cmp_fine
COP outp 0 5f
CON outn 0 5f

.control
set num_threads=1
save fp fn vdda vdda#branch
tran 0.2n 2350n

let dd = v(fp) - v(fn)

* differential zero, just before FZ falls
meas tran dzero find dd at=345n

* each code: value before the comparator fires, and when it last left 0.05 LSB of it
let codes = vector(8)
let ideal = vector(8)
let dfin = vector(8)
let tset = vector(8)
compose codes values 32 0 63 24 40 21 42 43
let ra = 0.16
let rb = -0.02
let ideal = (40 - codes)*ra + (codes - 24)*rb
let k = 0
dowhile k < 8
  let tk = 350n + 250n*k
  let tf = tk + 120n
  meas tran dk find dd at=$&tf
  let dfin[k] = dk
  let k = k + 1
end

* attenuation from a least-squares fit, errors in fine LSB at FP/FN
let a_f = 64*mean(dfin*ideal)/mean(ideal*ideal)
let lsb = a_f*abs(ra - rb)/64
let transfer_error_lsb = vecmax(abs(dfin - a_f*ideal/64))/lsb
let zero_error_lsb = abs(dzero)/lsb

let k = 0
dowhile k < 8
  let tk = 350n + 250n*k
  let tf = tk + 120n
  let dk = dfin[k]
  let err = abs(dd - dk)/lsb
  meas tran ts when err=0.05 cross=last from=$&tk to=$&tf
  let tset[k] = ts - tk
  let k = k + 1
end
let settle_ns = 1e9*vecmax(tset)

* driver supply over the whole sequence
meas tran idd avg vdda#branch from=0 to=2350n
meas tran vsup avg v(vdda) from=0 to=10n
let driver_power_uw = -1e6*idd*vsup
print a_f lsb transfer_error_lsb zero_error_lsb settle_ns driver_power_uw
.endc
.end
