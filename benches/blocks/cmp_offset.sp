ltadc_cmp input offset from a slow ramp across fast decisions, 0.2 mV resolution

VDDA vdda 0 {vdd}
VCK ck 0 pulse(0 {vdd} 99.5n 1n 1n 124n 250n)
RCK ck clk 50

* differential ramp from -8 mV to +8 mV over 80 decisions, 0.2 mV per decision
VPOS pos 0 pwl(0 {vcm-4m} 100n {vcm-4m} 20.1u {vcm+4m})
VNEG neg 0 pwl(0 {vcm+4m} 100n {vcm+4m} 20.1u {vcm-4m})

RCP pos cinp 1k
RCN neg cinn 1k
CCP cinp 0 12p
CCN cinn 0 12p
RFP pos finp 20k
RFN neg finn 20k
CFP finp 0 650f
CFN finn 0 650f

XC cinp cinn clk coutp coutn vdda 0 ltadc_cmp_coarse
XF finp finn clk foutp foutn vdda 0 ltadc_cmp_fine
COCP coutp 0 5f
COCN coutn 0 5f
COFP foutp 0 5f
COFN foutn 0 5f

.control
set num_threads=1
option method=gear
save coutp foutp vdda
tran 1n 20.2u
meas tran vsup avg v(vdda) from=0 to=10n
let th = 0.5*vsup

* first decision that reads high, sampled 100 ns after each rise
let first_c = -1
let first_f = -1
let k = 0
dowhile k < 80
  let tk = 200n + 250n*k
  meas tran oc find v(coutp) at=$&tk
  meas tran of find v(foutp) at=$&tk
  if (first_c lt 0) and (oc gt th)
    let first_c = k
  end
  if (first_f lt 0) and (of gt th)
    let first_f = k
  end
  let k = k + 1
end

* the trip lies between the last low decision and the first high one
let offset_coarse_mv = -(-8 + 0.2*(first_c - 0.5))
let offset_fine_mv = -(-8 + 0.2*(first_f - 0.5))
print offset_coarse_mv offset_fine_mv
.endc
.end
