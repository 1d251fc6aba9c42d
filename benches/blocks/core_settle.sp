ltadc_core tracking time constant and recovery from a saturating coarse search, fast and slow
.param ts=1 spdv={vdd}
.param res=20m sat=0.35
.param t1={0.2u*ts} t2={1.2u*ts} t3={2.7u*ts} t4={3.95u*ts}
.param edge=1n
.csparam vsup={vdd}

* At the default tolerance of 1e-3 the held rails of the two runs differed by about 1 mV.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* Residue +res, then -res while tracking, then the coarse search in hold (sat), then +res
* for the five-cycle tracking window from t3 to t4. The reference run sets sat to +res.
VAP ap 0 pwl(0 {res/2} {t1} {res/2} {t1+edge} {-res/2} {t2} {-res/2} {t2+edge} {sat}
+ {t3} {sat} {t3+edge} {res/2})
VBP bp 0 pwl(0 {-res/2} {t1} {-res/2} {t1+edge} {res/2} {t2} {res/2} {t2+edge} {-sat}
+ {t3} {-sat} {t3+edge} {-res/2})
EAP inap_src vcm ap 0 1
EAN inan_src vcm ap 0 -1
EBP inbp_src vcm bp 0 1
EBN inbn_src vcm bp 0 -1
RAP inap_src inap 1k
RAN inan_src inan 1k
RBP inbp_src inbp 1k
RBN inbn_src inbn 1k
CAP inap vcm 12p
CAN inan vcm 12p
CBP inbp vcm 12p
CBN inbn vcm 12p

* controls
VTRK trk 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
RTRK trk trkh 50
VSPD spd 0 {spdv}

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core

* fine DAC load on each rail
CLAP rap 0 0.4p
CLAN ran 0 0.4p
CLBP rbp 0 0.4p
CLBN rbn 0 0.4p

.save v(rap) v(ran) v(rbp) v(rbn) i(VDDS)

.control
set num_threads=1

* 0.05 LSB at the amplifier input, with a = 0.65
let lsb_amp = 0.65*2/1024

foreach fast 1 0
  if $fast = 0
    alterparam ts=10
    alterparam spdv=0
  end
  let scale = 1+9*(1-$fast)
  let tstep = 0.5e-9*scale
  let tstop = 4.3e-6*scale
  set tstep = "$&tstep"
  set tstop = "$&tstop"

  * reference: no saturation, same hold timing
  alterparam sat=10m
  reset
  tran $tstep $tstop
  let scale = 1+9*(1-$fast)
  let tmeas = 4.2e-6*scale
  let ya = v(rap)-v(ran)
  let yb = v(rbp)-v(rbn)
  meas tran ya_ref find ya at=$&tmeas
  meas tran yb_ref find yb at=$&tmeas
  set ya_ref = "$&ya_ref"
  set yb_ref = "$&yb_ref"

  * time constant from the small step at t1, against the value just before t2
  let tf0 = 1.19e-6*scale
  let tf1 = 0.3e-6*scale
  let tf2 = 0.5e-6*scale
  meas tran yinf find ya at=$&tf0
  meas tran yf1 find ya at=$&tf1
  meas tran yf2 find ya at=$&tf2
  let tau_ns = 1e9*(tf2-tf1)/ln((yf1-yinf)/(yf2-yinf))
  set tau_ns = "$&tau_ns"
  let gain = -yinf/20e-3
  set gain = "$&gain"

  * saturating coarse search
  alterparam sat=0.35
  reset
  tran $tstep $tstop
  let scale = 1+9*(1-$fast)
  let tmeas = 4.2e-6*scale
  let tstop = 4.3e-6*scale
  let ya = v(rap)-v(ran)
  let yb = v(rbp)-v(rbn)
  meas tran yah find ya at=$&tmeas
  meas tran ybh find yb at=$&tmeas
  let erra = abs(yah-$ya_ref)
  let errb = abs(ybh-$yb_ref)
  let hold_err_lsb = (erra+errb+abs(erra-errb))/2/$gain/lsb_amp
  meas tran idd avg i(VDDS) from=0 to=$&tstop
  let power_uw = -1e6*idd*vsup
  let tau_ns = $tau_ns
  let gain = $gain

  if $fast = 1
    print gain tau_ns hold_err_lsb power_uw
  else
    let gain_slow = gain
    let tau_slow_ns = tau_ns
    let hold_err_slow_lsb = hold_err_lsb
    let power_slow_uw = power_uw
    print gain_slow tau_slow_ns hold_err_slow_lsb power_slow_uw
  end
end
.endc
.end
