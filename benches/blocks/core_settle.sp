ltadc_core tracking, hold and rail recovery, fast and slow
.param ts=1 spdv={vdd}
.param res=20m sat=0.35
.param t1={0.2u*ts} t2={1.2u*ts} t3={2.7u*ts} t4={3.95u*ts} t5={4.5u*ts} tend={5.2u*ts}
.param edge=1n
.csparam vsup={vdd}

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* residue +res, then -res while tracking, then a saturating coarse search in hold,
* then +res again for one tracking window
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

* fine DAC load on each rail, and a plate kick in hold
VKICK kick 0 pwl(0 0 {t5} 0 {t5+edge} {vdd})
CLAP rap 0 0.5p
CLAN ran 0 0.5p
CLBP rbp 0 0.5p
CLBN rbn 0 0.5p
CKAP kick rap 0.1p
CKAN kick ran 0.1p

.save v(rap) v(ran) v(rbp) v(rbn) i(VDDS)

.control
set num_threads=1
foreach fast 1 0
  if $fast = 0
    alterparam ts=10
    alterparam spdv=0
    reset
  end
  let scale = 1+9*(1-$fast)
  op
  let ya0 = v(rap)-v(ran)
  let yb0 = v(rbp)-v(rbn)
  set ya_ref = "$&ya0"
  set yb_ref = "$&yb0"
  let tstep = 0.5e-9*scale
  let tstop = 5.2e-6*scale
  tran $&tstep $&tstop
  let scale = 1+9*(1-$fast)
  let tstop = 5.2e-6*scale
  let ya = v(rap)-v(ran)
  let yb = v(rbp)-v(rbn)

  * exponential fit on path A from two points in the tracking window
  let tfit1 = 3.0e-6*scale
  let tfit2 = 3.3e-6*scale
  meas tran ya1 find ya at=$&tfit1
  meas tran ya2 find ya at=$&tfit2
  let tau_ns = 0.3e3*scale/ln((ya1-$ya_ref)/(ya2-$ya_ref))

  * held error against the static transfer, referred to the amplifier input
  let thold = 4.2e-6*scale
  meas tran yah find ya at=$&thold
  meas tran ybh find yb at=$&thold
  let erra = abs(yah-$ya_ref)
  let errb = abs(ybh-$yb_ref)
  let hold_err_uv = 1e6*(erra+errb+abs(erra-errb))/2/($ya_ref/20e-3)

  * rail error half a cycle after the kick
  let tk0 = 4.49e-6*scale
  let tk1 = 4.625e-6*scale
  meas tran rk0 find v(rap) at=$&tk0
  meas tran rk1 find v(rap) at=$&tk1
  let kick_err_mv = 1e3*abs(rk1-rk0)

  meas tran idd avg i(VDDS) from=0 to=$&tstop
  let power_uw = -1e6*idd*vsup

  if $fast = 1
    print tau_ns hold_err_uv kick_err_mv power_uw
  else
    let tau_slow_ns = tau_ns
    let hold_err_slow_uv = hold_err_uv
    let kick_err_slow_mv = kick_err_mv
    let power_slow_uw = power_uw
    print tau_slow_ns hold_err_slow_uv kick_err_slow_mv power_slow_uw
  end
end
.endc
.end
