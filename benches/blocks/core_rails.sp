ltadc_core rails driving the fine DAC through a fine search, fast
.param tc=250n
.param res=20m
.param edge=1n

* The held rails of the two runs differ by 0.5 mV at the default tolerance of 1e-3.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* residues of +0.5 and -0.5 coarse step at the amplifier inputs (a = 0.65)
VAP inap_src vcm {res/4}
VAN inan_src vcm {-res/4}
VBP inbp_src vcm {-res/4}
VBN inbn_src vcm {res/4}
RAP inap_src inap 1k
RAN inan_src inan 1k
RBP inbp_src inbp 1k
RBN inbn_src inbn 1k
CAP inap vcm 12p
CAN inan vcm 12p
CBP inbp vcm 12p
CBN inbn vcm 12p

* Hold at the cycle-11 fall, FP/FN released at its rise, plates leave the zero one cycle
* later, then the codes 32, 16, 24, 20, 22, 21 at successive rises.
VTRK trkh 0 pwl(0 {vdd} {4.5*tc} {vdd} {4.5*tc+edge} 0)
VRST frst 0 pwl(0 {vdd} {4*tc} {vdd} {4*tc+edge} 0)
VZ fz 0 pwl(0 {vdd} {5*tc} {vdd} {5*tc+edge} 0)
VF5 f5 0 pwl(0 0 {5*tc} 0 {5*tc+edge} {vdd} {6*tc} {vdd} {6*tc+edge} 0)
VF4 f4 0 pwl(0 0 {6*tc} 0 {6*tc+edge} {vdd})
VF3 f3 0 pwl(0 0 {7*tc} 0 {7*tc+edge} {vdd} {8*tc} {vdd} {8*tc+edge} 0)
VF2 f2 0 pwl(0 0 {8*tc} 0 {8*tc+edge} {vdd})
VF1 f1 0 pwl(0 0 {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0)
VF0 f0 0 pwl(0 0 {10*tc} 0 {10*tc+edge} {vdd})
VSPD spd 0 {vdd}

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core
XFDAC rap ran rbp rbn vcm fp fn frst fz f5 f4 f3 f2 f1 f0 vdd 0 ltadc_fdac

* wiring and the fine comparator's input
CWAP rap 0 40f
CWAN ran 0 40f
CWBP rbp 0 40f
CWBN rbn 0 40f
CFP fp 0 20f
CFN fn 0 20f

.save v(fp) v(fn)

.control
set num_threads=1

* settled reference: each code held for 2 us
alterparam tc=2u
reset
tran 2n 22u
let dref = v(fp)-v(fn)
foreach j 0 1 2 3 4 5
  let tj = (5+$j)*2e-6+1.99e-6
  meas tran ref$j find dref at=$&tj
end
let lsb_fp = abs(ref5-ref4)
set lsb_fp = "$&lsb_fp"

* fast search, 120 ns after each plate switch
alterparam tc=250n
reset
tran 0.5n 2.75u
let d = v(fp)-v(fn)
let err_max = 0
foreach j 0 1 2 3 4 5
  let tj = (5+$j)*250e-9+120e-9
  meas tran y$j find d at=$&tj
  let yy = y$j
  let rr = tran1.ref$j
  let e = abs(yy-rr)
  if e > err_max
    let err_max = e
  end
end
let lsb_fp_mv = 1e3*$lsb_fp
let rail_err_lsb = err_max/$lsb_fp
print lsb_fp_mv rail_err_lsb
.endc
.end
