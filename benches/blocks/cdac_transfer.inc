* Both coarse DACs of the transfer benches at the clock period tclk, their top plates loaded as
* in the converter; fast = 0 runs the core in slow mode and names the figures of that run.
.param t0=2e-6 edge=1e-9
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.param vin0=0.3123 vin1=-0.6047
.param tret={t0+11.5*tclk} tend={t0+20*tclk}
.csparam tclk={tclk}
.csparam slow={1-fast}
.csparam t0={t0}
.csparam tend={tend}
.csparam vin0={vin0}
.csparam vin1={vin1}
.csparam vsupply={vdd}
.csparam vrefp_c={vrefp}
.csparam vrefn_c={vrefn}
.csparam vcm_c={vcm}

* supplies
VDDA0 vdda0 0 {vdd}
VDDB0 vddb0 0 {vdd}
VDDA1 vdda1 0 {vdd}
VDDB1 vddb1 0 {vdd}

* references, one set for each pair of arrays
VRP0 vrp0_src 0 {vrefp}
RRP0 vrp0_src vrefp0 100
VRN0 vrn0_src 0 {vrefn}
RRN0 vrn0_src vrefn0 100
VCM0 vcm0_src 0 {vcm}
RCM0 vcm0_src vcm0 1k
VRP1 vrp1_src 0 {vrefp}
RRP1 vrp1_src vrefp1 100
VRN1 vrn1_src 0 {vrefn}
RRN1 vrn1_src vrefn1 100
VCM1 vcm1_src 0 {vcm}
RCM1 vcm1_src vcm1 1k

* inputs
VIP0 vip0_src 0 {vcm+vin0/2}
RIP0 vip0_src vinp0 1k
VIN0 vin0_src 0 {vcm-vin0/2}
RIN0 vin0_src vinn0 1k
VIP1 vip1_src 0 {vcm+vin1/2}
RIP1 vip1_src vinp1 1k
VIN1 vin1_src 0 {vcm-vin1/2}
RIN1 vin1_src vinn1 1k

* phases and steps
VRST rst 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {tret} 0 {tret+edge} {vdd})
VTRK trk 0 pwl(0 {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+edge} 0 {tret} 0 {tret+edge} {vdd})
VS1 s1 0 pwl(0 0 {t0+1.5*tclk} 0 {t0+1.5*tclk+edge} {vdd} {tret} {vdd} {tret+edge} 0)
VS2 s2 0 pwl(0 0 {t0+2.5*tclk} 0 {t0+2.5*tclk+edge} {vdd} {tret} {vdd} {tret+edge} 0)
VS3 s3 0 pwl(0 0 {t0+3.5*tclk} 0 {t0+3.5*tclk+edge} {vdd} {tret} {vdd} {tret+edge} 0)
VS4 s4 0 pwl(0 0 {t0+4.5*tclk} 0 {t0+4.5*tclk+edge} {vdd} {tret} {vdd} {tret+edge} 0)
VS5 s5 0 pwl(0 0 {t0+5.5*tclk} 0 {t0+5.5*tclk+edge} {vdd} {tret} {vdd} {tret+edge} 0)
VS6 s6 0 pwl(0 0 {t0+6.5*tclk} 0 {t0+6.5*tclk+edge} {vdd} {tret} {vdd} {tret+edge} 0)

* first input: UP1 DN2 UP3 DN4 DN5, no DN6
XA0 vinp0 vinn0 vrefp0 vrefn0 vcm0 ta0_p ta0_n trk rst s1 0 s3 0 0 0 s2 0 s4 s5 0 0 vdda0 0 ltadc_cdac
XB0 vinp0 vinn0 vrefp0 vrefn0 vcm0 tb0_p tb0_n trk rst s1 0 s3 0 0 0 s2 0 s4 s5 0 s6 vddb0 0 ltadc_cdac

* second input: DN1 DN2 UP3 UP4 DN5 DN6
XA1 vinp1 vinn1 vrefp1 vrefn1 vcm1 ta1_p ta1_n trk rst 0 0 s3 s4 0 s1 s2 0 0 s5 s6 0 vdda1 0 ltadc_cdac
XB1 vinp1 vinn1 vrefp1 vrefn1 vcm1 tb1_p tb1_n trk rst 0 0 s3 s4 0 s1 s2 0 0 s5 s6 s6 vddb1 0 ltadc_cdac

* Top-plate loads as in ltadc_analog: one core with its bias, the coarse comparator on CDAC A
* and its dummy on CDAC B, for each pair of arrays. The comparator clock stays low, so its
* pair sits in reset as it does at every reading below. A 0 V source in each plate's lead
* measures the charge that the load takes.
VDDL vddl 0 {vdd}
VTRKH trkh 0 {vdd}
VSPD spd 0 {fast*vdd}
IBS0 vddl ibias0 {ibias}
RBS0 vddl ibias0 10meg
CBS0 vddl ibias0 1p
IBS1 vddl ibias1 {ibias}
RBS1 vddl ibias1 10meg
CBS1 vddl ibias1 1p
VLA0P ta0_p la0_p 0
VLA0N ta0_n la0_n 0
VLB0P tb0_p lb0_p 0
VLB0N tb0_n lb0_n 0
VLA1P ta1_p la1_p 0
VLA1N ta1_n la1_n 0
VLB1P tb1_p lb1_p 0
VLB1N tb1_n lb1_n 0
XBIAS0 ibias0 spd pbias0 pcas0 pfol0 vddl 0 ltadc_bias
XCORE0 la0_n la0_p lb0_n lb0_p rap0 ran0 rbp0 rbn0 trkh spd ibias0 pbias0 pcas0 pfol0 vddl 0 ltadc_core
XCMP0 la0_n la0_p 0 cmp0_p cmp0_n vddl 0 ltadc_cmp_coarse
XDUM0 lb0_n lb0_p vddl 0 ltadc_cmp_dummy
XBIAS1 ibias1 spd pbias1 pcas1 pfol1 vddl 0 ltadc_bias
XCORE1 la1_n la1_p lb1_n lb1_p rap1 ran1 rbp1 rbn1 trkh spd ibias1 pbias1 pcas1 pfol1 vddl 0 ltadc_core
XCMP1 la1_n la1_p 0 cmp1_p cmp1_n vddl 0 ltadc_cmp_coarse
XDUM1 lb1_n lb1_p vddl 0 ltadc_cmp_dummy

* Differential load charge, integrated in the circuit: integ() of the saved currents missed
* the charge of the backward-Euler steps at the edges by 0.05%, about 0.07 LSB here.
FQA0P 0 load_a0 VLA0P 1
FQA0N load_a0 0 VLA0N 1
CQA0 load_a0 0 1p $ 1 V a pC
RQA0 load_a0 0 1e15 $ a DC path for the operating point, nothing more
FQB0P 0 load_b0 VLB0P 1
FQB0N load_b0 0 VLB0N 1
CQB0 load_b0 0 1p
RQB0 load_b0 0 1e15
FQA1P 0 load_a1 VLA1P 1
FQA1N load_a1 0 VLA1N 1
CQA1 load_a1 0 1p
RQA1 load_a1 0 1e15
FQB1P 0 load_b1 VLB1P 1
FQB1N load_b1 0 VLB1N 1
CQB1 load_b1 0 1p
RQB1 load_b1 0 1e15

* Starting guesses for the bias lines, those of core_offset: the fast-mode operating point at
* tt.
.nodeset v(ibias0)=0.64 v(pbias0)=0.55 v(pcas0)=0.54 v(pfol0)=0.75
.nodeset v(ibias1)=0.64 v(pbias1)=0.55 v(pcas1)=0.54 v(pfol1)=0.75

.control
set num_threads=1
save v(ta0_p) v(ta0_n) v(tb0_p) v(tb0_n) v(ta1_p) v(ta1_n) v(tb1_p) v(tb1_n) i(vddb0) i(vrp0) i(vrn0)
save v(load_a0) v(load_b0) v(load_a1) v(load_b1)
let lsb = 2/1024
let weight = vector(6)
let weight[0] = 0.5
let weight[1] = 0.25
let weight[2] = 0.125
let weight[3] = 0.0625
let weight[4] = 0.03125
let weight[5] = 0.03125
let dir0 = vector(6)*0
let dir0[0] = 1
let dir0[1] = -1
let dir0[2] = 1
let dir0[3] = -1
let dir0[4] = -1
let dir1 = vector(6)*0
let dir1[0] = -1
let dir1[1] = -1
let dir1[2] = 1
let dir1[3] = 1
let dir1[4] = -1
let dir1[5] = -1

* DAC value before each decision (seven decisions, the last after step 6)
let dac0 = vector(7)*0
let dac1 = vector(7)*0
let k = 1
while k < 7
  let dac0[k] = dac0[k-1] + dir0[k-1]*weight[k-1]
  let dac1[k] = dac1[k-1] + dir1[k-1]*weight[k-1]
  let k = k + 1
end
let dacb0 = dac0
let dacb1 = dac1
let dacb0[6] = dac0[6] + 0.03125
let dacb1[6] = dac1[6] + 0.03125
let worst_step = 0
let worst_resid = 0

* Between tclk/100 and tclk/20 as the largest step, no printed figure moved by more than
* 3e-4 LSB at tt, and the runs took a third (slow) to 40% (fast) less CPU.
let tmax = tclk/20
tran 0.1n $&tend 0 $&tmax

* load charges in pC since the plates were released
meas tran qa0_rel find v(load_a0) at=$&t0
meas tran qb0_rel find v(load_b0) at=$&t0
meas tran qa1_rel find v(load_a1) at=$&t0
meas tran qb1_rel find v(load_b1) at=$&t0

let vda0 = vector(7)
let vdb0 = vector(7)
let vda1 = vector(7)
let vdb1 = vector(7)
let drift = vector(7)
let qa0 = vector(7)
let qb0 = vector(7)
let qa1 = vector(7)
let qb1 = vector(7)
let k = 0
while k < 7
  let tk = t0 + (k + 1)*tclk - 2e-9
  meas tran pa0 find v(ta0_p) at=$&tk
  meas tran na0 find v(ta0_n) at=$&tk
  meas tran pb0 find v(tb0_p) at=$&tk
  meas tran nb0 find v(tb0_n) at=$&tk
  meas tran pa1 find v(ta1_p) at=$&tk
  meas tran na1 find v(ta1_n) at=$&tk
  meas tran pb1 find v(tb1_p) at=$&tk
  meas tran nb1 find v(tb1_n) at=$&tk
  meas tran la0 find v(load_a0) at=$&tk
  meas tran lb0 find v(load_b0) at=$&tk
  meas tran la1 find v(load_a1) at=$&tk
  meas tran lb1 find v(load_b1) at=$&tk
  let te = t0 + (k + 1.5)*tclk - 2e-9
  meas tran pa1_end find v(ta1_p) at=$&te
  meas tran na1_end find v(ta1_n) at=$&te
  let drift[k] = (pa1_end - na1_end) - (pa1 - na1)
  let vda0[k] = pa0 - na0
  let vdb0[k] = pb0 - nb0
  let vda1[k] = pa1 - na1
  let vdb1[k] = pb1 - nb1
  let qa0[k] = (la0 - qa0_rel)*1e-12
  let qb0[k] = (lb0 - qb0_rel)*1e-12
  let qa1[k] = (la1 - qa1_rel)*1e-12
  let qb1[k] = (lb1 - qb1_rel)*1e-12
  let k = k + 1
end

* The attenuation that the residues see is the loaded one near zero, so it comes from the
* last step of CDAC A on the second input, where the residue crosses zero. The load's gate
* charge is not linear in the top-plate voltage, and the large early steps read up to 4%
* more, so the step errors are judged on the DAC itself. Each reading takes back the charge
* that its load took, through the DAC's own node elastance u, and is compared with the
* binary weights at the DAC's own attenuation a_dac. Both come from a least-squares fit to
* the twelve steps of CDAC A, dv = a_dac*ddac - u*dq, and hold for CDAC B unchanged. What
* the errors keep is each step's settling with its load: at a clock four times slower they
* read a tenth as much.
let att = (vda1[6] - vda1[5])/(dac1[6] - dac1[5])
let dv = vector(12)
let dd = vector(12)
let dq = vector(12)
let k = 0
while k < 6
  let dv[k] = vda0[k+1] - vda0[k]
  let dd[k] = dac0[k+1] - dac0[k]
  let dq[k] = qa0[k+1] - qa0[k]
  let dv[k+6] = vda1[k+1] - vda1[k]
  let dd[k+6] = dac1[k+1] - dac1[k]
  let dq[k+6] = qa1[k+1] - qa1[k]
  let k = k + 1
end
let s_dd = mean(dd*dd)
let s_qq = mean(dq*dq)
let s_dq = mean(dd*dq)
let s_vd = mean(dv*dd)
let s_vq = mean(dv*dq)
let det = s_dd*s_qq - s_dq*s_dq
let a_dac = (s_vd*s_qq - s_dq*s_vq)/det
let u_dac = (s_dq*s_vd - s_dd*s_vq)/det

* errors referred to the input, in LSB
let err_a0 = ((vda0 + u_dac*qa0)/a_dac - (dac0 - vin0))/lsb
let err_b0 = ((vdb0 + u_dac*qb0)/a_dac - (dacb0 - vin0))/lsb
let err_a1 = ((vda1 + u_dac*qa1)/a_dac - (dac1 - vin1))/lsb
let err_b1 = ((vdb1 + u_dac*qb1)/a_dac - (dacb1 - vin1))/lsb
let step_err = vecmax(abs(err_a0 - err_a0[0]))
let step_err = vecmax(step_err, vecmax(abs(err_b0 - err_b0[0])))
let step_err = vecmax(step_err, vecmax(abs(err_a1 - err_a1[0])))
let step_err = vecmax(step_err, vecmax(abs(err_b1 - err_b1[0])))
let resid = vecmax(abs(err_a0[6]), abs(err_b0[6]))
let resid = vecmax(resid, vecmax(abs(err_a1[6]), abs(err_b1[6])))
let offset0 = err_a0[0]
let offset1 = err_a1[0]
let inj_dep = abs(offset1 - offset0)

* The load's own drift on the second input, which swings furthest: the top plates from half a
* cycle after each step to just before the next, referred to the input by the loaded
* attenuation. The comparator sees it, and the charge correction above leaves it out.
let load_drift = vecmax(abs(drift))/att/lsb
* Both residues of the first input lie within a step of zero, so the loaded attenuation
* refers their difference to the input as the amplifiers see it.
let aux_step = (vdb0[6] - vda0[6])/att*1e3
let cm_shift = ((pa0 + na0)/2 - vcm_c)*1e3
print dac0 vda0 vdb0 err_a0 err_b0
print dac1 vda1 vdb1 err_a1 err_b1
let node_pf = 1e12/u_dac

let t1 = t0 + 20*tclk
meas tran idd avg i(vddb0) from=$&t0 to=$&t1
meas tran irp avg i(vrp0) from=$&t0 to=$&t1
meas tran irn avg i(vrn0) from=$&t0 to=$&t1
let p_drv = -idd*vsupply*1e6
let p_ref = -(irp*vrefp_c + irn*vrefn_c)*1e6/2

if slow = 0
  echo "attenuation = $&att"
  echo "dac_attenuation = $&a_dac"
  echo "dac_node_pf = $&node_pf"
  echo "sample_offset_lsb = $&offset0"
  echo "injection_signal_dependence_lsb = $&inj_dep"
  echo "top_cm_shift_mv = $&cm_shift"
  echo "aux_step_mv = $&aux_step"
  echo "step_error_lsb = $&step_err"
  echo "load_drift_lsb = $&load_drift"
  echo "residue_error_lsb = $&resid"
  echo "driver_power_uw = $&p_drv"
  echo "reference_power_uw = $&p_ref"
else
  echo "attenuation_slow = $&att"
  echo "dac_attenuation_slow = $&a_dac"
  echo "dac_node_slow_pf = $&node_pf"
  echo "step_error_slow_lsb = $&step_err"
  echo "load_drift_slow_lsb = $&load_drift"
  echo "residue_error_slow_lsb = $&resid"
  echo "driver_power_slow_uw = $&p_drv"
  echo "reference_power_slow_uw = $&p_ref"
end
.endc
