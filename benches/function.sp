Function of the whole converter: fast, over-range, slow after a speed change, fast again

.param tf={1/fclk_fast} ts={1/fclk_slow}
.param v1=0.3123 v2=-0.7771 v3=1.10 v4=0.5551 v5=-0.2222 v6=0.0507 v7=-1.10

* Timeline, in rises of the fast clock (k*tf) and of the slow clock (m*ts). Reset is taken at
* rises 1 to 4 and holds START off to rise 83, so the fast conversions start at rises 84, 104
* and 124. The clock turns slow at 155.75*tf with SPEED low; the change is registered at slow
* rise 16 and the slow conversions start at slow rises 96 and 116. The clock turns fast again
* at 136.575*ts; that change is registered at fast rise 1366 and the last two conversions, the
* second of them below full scale, start at fast rises 1446 and 1466.
.param t_slow={155.75*tf} t_fast={136.575*ts}
.param t_end={1487*tf}

.include $ROOT/cells/ltadc_analog.spice
.model ltadc_seq_model d_cosim(simulation="$ROOT/build/seq/ltadc_seq.so" delay=500p)
.include $ROOT/benches/ltadc_supplies.inc
.include $ROOT/benches/ltadc_dut.inc

* clock: 2 ns edges centred on k*tf and m*ts, switched while both clocks are low
* Each clock runs only while it is selected (fast rises 1 to 155 and from 1366 on, slow rises
* 16 to 136): a clock left running unselected puts its edges into the time steps as breakpoints.
Vclk_fast clk_fast 0 pulse(0 {vdd} {tf-1n} 2n 2n {tf/2-2n} {tf} 155)
Vclk_fast2 clk_fast2 0 pulse(0 {vdd} {1366*tf-1n} 2n 2n {tf/2-2n} {tf})
Vclk_slow clk_slow 0 pulse(0 {vdd} {16*ts-1n} 2n 2n {ts/2-2n} {ts} 121)
Vsel sel 0 pwl(0 0 {t_slow} 0 {t_slow+1n} 1 {t_fast} 1 {t_fast+1n} 0)
Bclk clk_src 0 V = (v(clk_fast) + v(clk_fast2)) * (1 - v(sel)) + v(clk_slow) * v(sel)

Vrstn rstn_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})
Vspeed speed_src 0 pwl(0 {vdd} {t_slow} {vdd} {t_slow+2n} 0 {t_fast} 0 {t_fast+2n} {vdd})
Vstart start_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd} {134.5*tf} {vdd} {134.5*tf+2n} 0
+ {t_slow} 0 {t_slow+2n} {vdd} {126.5*ts} {vdd} {126.5*ts+2n} 0
+ {t_fast} 0 {t_fast+2n} {vdd})

* Each input changes in cycle 5 of the conversion before it.
Bvin vin 0 V = {v1} + ({v2}-{v1})*u(time-{89*tf}) + ({v3}-{v2})*u(time-{109*tf})
+ + ({v4}-{v3})*u(time-{129*tf}) + ({v5}-{v4})*u(time-{101*ts})
+ + ({v6}-{v5})*u(time-{121*ts}) + ({v7}-{v6})*u(time-{1451*tf})
Bvinp vinp_src 0 V = {vcm} + v(vin)/2
Bvinn vinn_src 0 V = {vcm} - v(vin)/2

* The largest step follows the slow clock. Every clock edge is a breakpoint, so fast cycles
* still get their own steps.
.csparam tmax={ts/20}
.csparam tf={tf} ts={ts} vdd={vdd} vrefp={vrefp} vrefn={vrefn} vcm={vcm} ibias={ibias}
.csparam conversions=7
.csparam v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6} v7={v7} t_end={t_end}

.include $ROOT/benches/ltadc_tol.inc
.include $ROOT/benches/ltadc_slow_tol.inc

.control
set num_threads=1
save v(code) v(valid) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
save v(trkh) v(fz) v(coarse) v(xadc.rap) v(xadc.ran) v(xadc.rbp) v(xadc.rbn)
tran 5n $&t_end 0 $&tmax

let t0 = 84*tf
let t1 = 144*tf
meas tran ivdd_fast avg i(vvdd) from=$&t0 to=$&t1
meas tran ivrefp_fast avg i(vvrefp) from=$&t0 to=$&t1
meas tran ivrefn_fast avg i(vvrefn) from=$&t0 to=$&t1
meas tran ivcm_fast avg i(vvcm) from=$&t0 to=$&t1
let t0 = 96*ts
let t1 = 136*ts
meas tran ivdd_slow avg i(vvdd) from=$&t0 to=$&t1
meas tran ivrefp_slow avg i(vvrefp) from=$&t0 to=$&t1
meas tran ivrefn_slow avg i(vvrefn) from=$&t0 to=$&t1
meas tran ivcm_slow avg i(vvcm) from=$&t0 to=$&t1

* source currents flow out of the positive terminal as negative values
let power_fast_uw = -1e6*(vdd*ivdd_fast + vrefp*ivrefp_fast + vrefn*ivrefn_fast + vcm*ivcm_fast - ibias*vdd)
let power_slow_uw = -1e6*(vdd*ivdd_slow + vrefp*ivrefp_slow + vrefn*ivrefn_slow + vcm*ivcm_slow - ibias*vdd)
print power_fast_uw power_slow_uw
.endc
.include $ROOT/benches/ltadc_codes.inc
.include $ROOT/benches/ltadc_residues.inc
.end
