ltadc_cmp decision time, sign, hold and energy at 1 mV

* supplies, one per comparator for its energy
VDDC vddc 0 {vdd}
VDDF vddf 0 {vdd}
VDDS vdds 0 {vdd}

* comparator clock, high for half a fast cycle, first rise at 100 ns
VCK ck 0 pulse(0 {vdd} 99.5n 1n 1n 124n 250n)
RCK ck clk 50
VCKS cks 0 pulse(0 {vdd} 99.5n 1n 1n 1249n 2500n)
RCKS cks clks 50

* differential input: -10 mV, then +1, -1, +1, -1 mV, each set in the low phase
VPOS pos 0 pwl(0 {vcm-5m} 230n {vcm-5m} 232n {vcm+0.5m} 480n {vcm+0.5m} 482n {vcm-0.5m}
+ 730n {vcm-0.5m} 732n {vcm+0.5m} 980n {vcm+0.5m} 982n {vcm-0.5m})
VNEG neg 0 pwl(0 {vcm+5m} 230n {vcm+5m} 232n {vcm-0.5m} 480n {vcm-0.5m} 482n {vcm+0.5m}
+ 730n {vcm+0.5m} 732n {vcm-0.5m} 980n {vcm-0.5m} 982n {vcm+0.5m})

* coarse on the CDAC plates, fine on the fine DAC
RCP pos cinp 1k
RCN neg cinn 1k
CCP cinp 0 12p
CCN cinn 0 12p
RFP pos finp 20k
RFN neg finn 20k
CFP finp 0 650f
CFN finn 0 650f

XC cinp cinn clk coutp coutn vddc 0 ltadc_cmp_coarse
XF finp finn clk foutp foutn vddf 0 ltadc_cmp_fine
COCP coutp 0 5f
COCN coutn 0 5f
COFP foutp 0 5f
COFN foutn 0 5f

* slow clock: hold through a 1.25 us reset
VPOSS poss 0 pwl(0 {vcm-5m} 1.5u {vcm-5m} 1.502u {vcm+0.5m})
VNEGS negs 0 pwl(0 {vcm+5m} 1.5u {vcm+5m} 1.502u {vcm-0.5m})
RSP poss sinp 20k
RSN negs sinn 20k
CSP sinp 0 650f
CSN sinn 0 650f
XS sinp sinn clks soutp soutn vdds 0 ltadc_cmp_fine
COSP soutp 0 5f
COSN soutn 0 5f

.control
set num_threads=1
save clk clks coutp coutn foutp foutn soutp soutn vddc#branch vddf#branch vdds#branch vddc
tran 0.05n 5.2u

* decision time at 1 mV, CLK pin to output at half supply
meas tran vsup avg v(vddc) from=0 to=10n
let th = vsup/2
meas tran tc2 trig v(clk) val=$&th td=330n rise=1 targ v(coutp) val=$&th td=330n rise=1
meas tran tc3 trig v(clk) val=$&th td=580n rise=1 targ v(coutn) val=$&th td=580n rise=1
meas tran tc4 trig v(clk) val=$&th td=830n rise=1 targ v(coutp) val=$&th td=830n rise=1
meas tran tc5 trig v(clk) val=$&th td=1080n rise=1 targ v(coutn) val=$&th td=1080n rise=1
meas tran tf2 trig v(clk) val=$&th td=330n rise=1 targ v(foutp) val=$&th td=330n rise=1
meas tran tf3 trig v(clk) val=$&th td=580n rise=1 targ v(foutn) val=$&th td=580n rise=1
meas tran tf4 trig v(clk) val=$&th td=830n rise=1 targ v(foutp) val=$&th td=830n rise=1
meas tran tf5 trig v(clk) val=$&th td=1080n rise=1 targ v(foutn) val=$&th td=1080n rise=1
let tc = vector(4)
let tf = vector(4)
let tc[0] = tc2
let tc[1] = tc3
let tc[2] = tc4
let tc[3] = tc5
let tf[0] = tf2
let tf[1] = tf3
let tf[2] = tf4
let tf[3] = tf5
let decide_coarse_ns = 1e9*vecmax(tc)
let decide_fine_ns = 1e9*vecmax(tf)

* sign after each decision and again at the end of each reset
let sign_errors = 0
let hold_errors = 0
let k = 1
let want = 0
dowhile k <= 5
  let tdec = 100n + 250n*(k-1) + 100n
  let trst = 100n + 250n*k - 2n
  meas tran cd find v(coutp) at=$&tdec
  meas tran fd find v(foutp) at=$&tdec
  meas tran cnd find v(coutn) at=$&tdec
  meas tran fnd find v(foutn) at=$&tdec
  meas tran ch find v(coutp) at=$&trst
  meas tran fh find v(foutp) at=$&trst
  let sign_errors = sign_errors + ((cd gt th) ne want) + ((fd gt th) ne want) + ((cnd gt th) eq want) + ((fnd gt th) eq want)
  let hold_errors = hold_errors + ((ch gt th) ne want) + ((fh gt th) ne want)
  let want = 1 - want
  let k = k + 1
end
meas tran sh1 find v(soutp) at=1.3u
meas tran sh2 find v(soutp) at=2.59u
meas tran sh3 find v(soutp) at=3.8u
meas tran sh4 find v(soutp) at=5.09u
let hold_errors = hold_errors + (sh1 gt th) + (sh2 gt th) + (sh3 lt th) + (sh4 lt th)

* energy per decision over the four 1 mV decisions, and power for six of each per frame
meas tran qc integ vddc#branch from=345n to=1345n
meas tran qf integ vddf#branch from=345n to=1345n
let energy_coarse_fj = -1e15*qc*vsup/4
let energy_fine_fj = -1e15*qf*vsup/4
meas tran ileak avg vdds#branch from=4.9u to=5.05u
let leak_fine_na = -1e9*ileak
let power_uw = 6*(energy_coarse_fj + energy_fine_fj)*1e-15/5u*1e6

print decide_coarse_ns decide_fine_ns sign_errors hold_errors energy_coarse_fj energy_fine_fj leak_fine_na power_uw
.endc
.end
