ltadc_bias with ltadc_core, supply current after a speed change each way

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k
RAP vcm inap 1k
RAN vcm inan 1k
RBP vcm inbp 1k
RBN vcm inbn 1k

* slow until 10 us, fast until 60 us, then slow again
VTRK trkh 0 {vdd}
VSPD spd_src 0 pwl(0 0 10u 0 10.002u {vdd} 60u {vdd} 60.002u 0)
RSPD spd_src spd 50

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core

.save i(VDDS)

.control
set num_threads=1
tran 20n 300u
let idd = -i(VDDS)

* Error 80 cycles of the new clock after each change (20 us fast, 200 us slow), from averages,
* because the supply current at one time point carries the integration noise of the large gate
* and hold capacitances.
meas tran i_fast avg idd from=56u to=60u
meas tran i_fast_20u avg idd from=28u to=30u
meas tran i_slow avg idd from=280u to=300u
meas tran i_slow_200u avg idd from=240u to=260u
let err_to_fast_pct = 100*(i_fast_20u-i_fast)/i_fast
let err_to_slow_pct = 100*(i_slow_200u-i_slow)/i_slow
print err_to_fast_pct err_to_slow_pct
.endc
.end
