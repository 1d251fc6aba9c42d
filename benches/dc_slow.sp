DC linearity of the whole converter in slow mode: six inputs against their best-fit line

.param tf={1/fclk_fast} ts={1/fclk_slow}
.param v1=-0.950 v2=-0.412 v3=-0.001 v4=0.251 v5=0.637 v6=0.950

* SPEED is low from the start, so the bias is in slow mode from the operating point on and the
* reset changes nothing. The 80 cycles of hold-off after reset are run with the fast clock,
* which turns slow at 75.75*tf while both clocks are low. Conversion k then starts at slow
* rise 20*k - 4 and its input is applied in cycle 5 of the conversion before it.
.param t_slow={75.75*tf}
.param t_end={136.2*ts}

.include $ROOT/cells/ltadc_analog.spice
.model ltadc_seq_model d_cosim(simulation="$ROOT/build/seq/ltadc_seq.so" delay=500p)
.include $ROOT/benches/ltadc_dut.inc

* Each clock runs only while it is selected (fast rises 1 to 75, slow rises from 8 on): a
* clock left running unselected puts its edges into the time steps as breakpoints.
Vclk_fast clk_fast 0 pulse(0 {vdd} {tf-1n} 2n 2n {tf/2-2n} {tf} 75)
Vclk_slow clk_slow 0 pulse(0 {vdd} {8*ts-1n} 2n 2n {ts/2-2n} {ts})
Vsel sel 0 pwl(0 0 {t_slow} 0 {t_slow+1n} 1)
Bclk clk_src 0 V = v(clk_fast) * (1 - v(sel)) + v(clk_slow) * v(sel)
Vrstn rstn_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})
Vspeed speed_src 0 0
Vstart start_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})

Bvin vin 0 V = {v1} + ({v2}-{v1})*u(time-{21*ts}) + ({v3}-{v2})*u(time-{41*ts})
+ + ({v4}-{v3})*u(time-{61*ts}) + ({v5}-{v4})*u(time-{81*ts})
+ + ({v6}-{v5})*u(time-{101*ts})
Bvinp vinp_src 0 V = {vcm} + v(vin)/2
Bvinn vinn_src 0 V = {vcm} - v(vin)/2

* The largest step follows the slow clock. Every clock edge is a breakpoint, so fast cycles
* still get their own steps.
.csparam tmax={ts/20}
.csparam vrefp={vrefp} vrefn={vrefn} t_end={t_end}
.csparam v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6}

.include $ROOT/benches/ltadc_slow_tol.inc

.control
set num_threads=1
save v(code) v(valid)
tran 5n $&t_end 0 $&tmax
.endc
.include $ROOT/benches/ltadc_codes.inc
.end
