CDAC settling: input tracking, initial split state and the largest step
.param vind=-1.0 tclk={1/fclk_fast} edge=1e-9
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.param ttrk=0.2e-6 ts={ttrk+2.0e-6} tstep={ts+0.5*tclk+1e-6} tend={tstep+1e-6}
.csparam tclk={tclk}
.csparam ttrk={ttrk}
.csparam ts={ts}
.csparam tstep={tstep}
.csparam tend={tend}
.csparam vind={vind}

* supplies and references
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VRP vrp_src 0 {vrefp}
RRP vrp_src vrefp 100
VRN vrn_src 0 {vrefn}
RRN vrn_src vrefn 100
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* input at negative full scale
VIP vip_src 0 {vcm+vind/2}
RIP vip_src vinp 1k
VIN vin_src 0 {vcm-vind/2}
RIN vin_src vinn 1k

* previous conversion ends with every step up, then tracking, sampling and DN1
VRST rst 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0)
VTRK trk 0 pwl(0 0 {ttrk} 0 {ttrk+edge} {vdd} {ts+0.5*tclk} {vdd} {ts+0.5*tclk+edge} 0)
VUP up 0 pwl(0 {vdd} {ttrk} {vdd} {ttrk+edge} 0)
VDN1 dn1 0 pwl(0 0 {tstep} 0 {tstep+edge} {vdd})

* top-plate loads as in ltadc_analog: the core with its bias in fast mode, the coarse
* comparator (clock low, in reset) on CDAC A and its dummy on CDAC B
VDDL vddl 0 {vdd}
VTRKH trkh 0 {vdd}
IBS vddl ibias {ibias}
RBS vddl ibias 10meg
CBS vddl ibias 1p
XBIAS ibias vddl pbias pcas pfol vddl 0 ltadc_bias
XCORE ta_n ta_p tb_n tb_p rap ran rbp rbn trkh vddl ibias pbias pcas pfol vddl 0 ltadc_core
XCMP ta_n ta_p 0 cmp_p cmp_n vddl 0 ltadc_cmp_coarse
XDUM tb_n tb_p vddl 0 ltadc_cmp_dummy
.nodeset v(ibias)=0.64 v(pbias)=0.55 v(pcas)=0.54 v(pfol)=0.75

* CDAC A and CDAC B on shared references
XA vinp vinn vrefp vrefn vcm ta_p ta_n trk rst up up up up up dn1 0 0 0 0 0 0 vdda 0 ltadc_cdac
XB vinp vinn vrefp vrefn vcm tb_p tb_n trk rst up up up up up dn1 0 0 0 0 0 0 vddb 0 ltadc_cdac

.control
set num_threads=1
save v(ta_p) v(ta_n) v(xa.bp_h1) v(xa.bn_h1) v(xa.bp_u6) v(xa.bn_u6)
let tmax = 0.2e-9
tran 0.05n $&tend 0 $&tmax
let lsb = 2/1024
let band = 0.1*lsb

* input tracking: sampled charge of the largest and the smallest plate against the input
let e_h1 = abs((v(ta_p) - v(xa.bp_h1)) - (v(ta_n) - v(xa.bn_h1)) + vind)
let e_u6 = abs((v(ta_p) - v(xa.bp_u6)) - (v(ta_n) - v(xa.bn_u6)) + vind)
let t_a = ttrk + 10e-9
meas tran th1 when e_h1=$&band fall=last from=$&t_a to=$&ts
meas tran tu6 when e_u6=$&band fall=last from=$&t_a to=$&ts
let track_h1 = th1 - ttrk
let track_u6 = tu6 - ttrk
let track_settle_ns = track_h1*1e9
if track_u6 > track_h1
  let track_settle_ns = track_u6*1e9
end
meas tran e_end_h1 find e_h1 at=$&ts
let track_error_lsb = e_end_h1/lsb

* differential top voltage around the initial state and DN1
let vd = v(ta_p) - v(ta_n)
let tsw0 = ts + 0.5*tclk
let tf0 = tstep - 5e-9
let tf1 = tend - 5e-9
meas tran v0 find vd at=$&tf0
meas tran v1 find vd at=$&tf1
let aeff = (v0 - v1)/0.5
let bandtop = band*aeff
let err0 = abs(vd - v0)
let err1 = abs(vd - v1)
meas tran t0s when err0=$&bandtop fall=last from=$&tsw0 to=$&tf0
meas tran t1s when err1=$&bandtop fall=last from=$&tstep to=$&tf1
let init_settle_ns = (t0s - tsw0)*1e9
let step1_settle_ns = (t1s - tstep)*1e9
let half = tclk/2
let tchk0 = tsw0 + half
let tchk1 = tstep + half
meas tran vc0 find vd at=$&tchk0
meas tran vc1 find vd at=$&tchk1
let init_error_lsb = abs(vc0 - v0)/aeff/lsb
let step1_error_lsb = abs(vc1 - v1)/aeff/lsb

echo "a_eff_loaded = $&aeff"
echo "track_settle_ns = $&track_settle_ns"
echo "track_error_lsb = $&track_error_lsb"
echo "init_settle_ns = $&init_settle_ns"
echo "init_error_lsb = $&init_error_lsb"
echo "step1_settle_ns = $&step1_settle_ns"
echo "step1_error_lsb = $&step1_error_lsb"
.endc
.end
