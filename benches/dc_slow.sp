DC linearity of the whole converter in slow mode: six inputs against their best-fit line

.param ts={1/fclk_slow}
.param v1=-0.950 v2=-0.412 v3=-0.001 v4=0.251 v5=0.637 v6=0.950

* SPEED is low from the start, so the bias is in slow mode from the operating point on and the
* reset changes nothing. Reset is taken at slow rises 1 and 2, the short hold-off of the
* sequencer ends at rise 5, conversion n starts at rise 20*n - 14 and its input is applied in
* cycle 5 of the conversion before it.
.param t_end={126.2*ts}

.include $ROOT/cells/ltadc_analog.spice
.model ltadc_seq_model d_cosim(simulation="$ROOT/build/seq_short/ltadc_seq_short.so" delay=500p)
.include $ROOT/benches/ltadc_supplies.inc
.include $ROOT/benches/ltadc_dut.inc

Vclk clk_src 0 pulse(0 {vdd} {ts-1n} 2n 2n {ts/2-2n} {ts})
Vrstn rstn_src 0 pwl(0 0 {2.5*ts} 0 {2.5*ts+2n} {vdd})
Vspeed speed_src 0 0
Vstart start_src 0 pwl(0 0 {2.5*ts} 0 {2.5*ts+2n} {vdd})

Bvin vin 0 V = {v1} + ({v2}-{v1})*u(time-{11*ts}) + ({v3}-{v2})*u(time-{31*ts})
+ + ({v4}-{v3})*u(time-{51*ts}) + ({v5}-{v4})*u(time-{71*ts})
+ + ({v6}-{v5})*u(time-{91*ts})
Bvinp vinp_src 0 V = {vcm} + v(vin)/2
Bvinn vinn_src 0 V = {vcm} - v(vin)/2

* The largest step follows the slow clock.
.csparam tmax={ts/20}
.csparam vrefp={vrefp} vrefn={vrefn} t_end={t_end}
.csparam conversions=6
.csparam v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6}

.include $ROOT/benches/ltadc_tol.inc
.include $ROOT/benches/ltadc_slow_tol.inc

.control
set num_threads=1
save v(code) v(valid) v(trkh) v(fz) v(coarse) v(xadc.rap) v(xadc.ran) v(xadc.rbp) v(xadc.rbn)
tran 5n $&t_end 0 $&tmax
.endc
.include $ROOT/benches/ltadc_codes.inc
.include $ROOT/benches/ltadc_residues.inc
.end
