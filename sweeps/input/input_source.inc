* Both coarse DACs track a full-scale step from a source resistance rsrc on each input pin,
* with their top plates loaded as in ltadc_analog, at the clock period tclk; fast = 0 runs the
* core in slow mode. The sampled charge is judged at the top-plate release, and again with
* the source resistance 25% larger.
.param edge=1n vind=-1.0
.param ttrk=20n ts={ttrk+8*tclk} tend={ts+2n}
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.csparam tclk={tclk}
.csparam ts={ts}
.csparam tend={tend}
.csparam vind={vind}
.csparam rsrc={rsrc}

* supplies and references
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VRP vrp_src 0 {vrefp}
RRP vrp_src vrefp 100
VRN vrn_src 0 {vrefn}
RRN vrn_src vrefn 100
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* input at negative full scale from the source resistance
VIP vip_src 0 {vcm+vind/2}
RIP vip_src vinp {rsrc}
VIN vin_src 0 {vcm-vind/2}
RIN vin_src vinn {rsrc}

* The previous conversion ends with every step up, so each plate starts a whole volt from
* its input. The input switches close at the rise of cycle 12 (ttrk), and the charge is
* frozen when the top plates are released at the rise of cycle 0, eight cycles later.
VRST rst 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0)
VTRK trk 0 pwl(0 0 {ttrk} 0 {ttrk+edge} {vdd})
VUP up 0 pwl(0 {vdd} {ttrk} {vdd} {ttrk+edge} 0)

XA vinp vinn vrefp vrefn vcm ta_p ta_n trk rst up up up up up 0 0 0 0 0 0 0 vdda 0 ltadc_cdac
XB vinp vinn vrefp vrefn vcm tb_p tb_n trk rst up up up up up 0 0 0 0 0 0 0 vddb 0 ltadc_cdac

* top-plate loads as in ltadc_analog
VTRKH trkh 0 {vdd}
VSPD spd 0 {fast*vdd}
IBS vddl ibias {ibias}
RBS vddl ibias 10meg
CBS vddl ibias 1p
XBIAS ibias spd pbias pcas pfol vddl 0 ltadc_bias
XCORE ta_n ta_p tb_n tb_p rap ran rbp rbn trkh spd ibias pbias pcas pfol vddl 0 ltadc_core
XCMP ta_n ta_p 0 cmp_p cmp_n vddl 0 ltadc_cmp_coarse
XDUM tb_n tb_p vddl 0 ltadc_cmp_dummy
.nodeset v(ibias)=0.64 v(pbias)=0.55 v(pcas)=0.54 v(pfol)=0.75

.control
set num_threads=1
save v(ta_p) v(ta_n) v(xa.bp_h1) v(xa.bn_h1) v(xa.bp_u6) v(xa.bn_u6) v(tb_p) v(tb_n) v(xb.bp_h1) v(xb.bn_h1)
let lsb = 2/1024
let tmax = tclk/100

* sampled charge of the largest and the smallest group of A, and the largest of B, against
* the input
tran 0.1n $&tend 0 $&tmax
let e_a1 = abs((v(ta_p) - v(xa.bp_h1)) - (v(ta_n) - v(xa.bn_h1)) + vind)
let e_a6 = abs((v(ta_p) - v(xa.bp_u6)) - (v(ta_n) - v(xa.bn_u6)) + vind)
let e_b1 = abs((v(tb_p) - v(xb.bp_h1)) - (v(tb_n) - v(xb.bn_h1)) + vind)
meas tran ea1 find e_a1 at=$&ts
meas tran ea6 find e_a6 at=$&ts
meas tran eb1 find e_b1 at=$&ts
let err = vecmax(vecmax(ea1, ea6), eb1)/lsb

let rbig = 1.25*rsrc
alter rip = $&rbig
alter rin = $&rbig
tran 0.1n $&tend 0 $&tmax
let e_a1 = abs((v(ta_p) - v(xa.bp_h1)) - (v(ta_n) - v(xa.bn_h1)) + vind)
let e_a6 = abs((v(ta_p) - v(xa.bp_u6)) - (v(ta_n) - v(xa.bn_u6)) + vind)
let e_b1 = abs((v(tb_p) - v(xb.bp_h1)) - (v(tb_n) - v(xb.bn_h1)) + vind)
meas tran ea1_over find e_a1 at=$&ts
meas tran ea6_over find e_a6 at=$&ts
meas tran eb1_over find e_b1 at=$&ts
let err_over = vecmax(vecmax(ea1_over, ea6_over), eb1_over)/lsb

let err = tran1.err
let rsrc_kohm = rsrc/1000
echo "rsrc_kohm = $&rsrc_kohm"
echo "track_error_lsb = $&err"
echo "track_error_over_lsb = $&err_over"
.endc
