DC linearity of the whole converter in fast mode with the input common mode moved by cm_shift

* The deck of dc_fast, with each input pin moved by the corner's cm_shift away from VCM.

.param tf={1/fclk_fast}
.param v1=-0.950 v2=-0.412 v3=-0.001 v4=0.251 v5=0.637 v6=0.950

* The operating point is in slow mode, because the sequencer's speed register starts at zero.
* Reset is taken at rises 1 to 4, where the register turns fast, and the clock then stops until
* rise 81 while the bias lines settle, as long as the product's hold-off would take. The short
* hold-off of the sequencer ends at rise 83, conversion n starts at rise 64 + 20*n and its input
* is applied in cycle 5 of the conversion before it.
.param t_end={207*tf}

.include $ROOT/cells/ltadc_analog.spice
.model ltadc_seq_model d_cosim(simulation="$ROOT/build/seq_short/ltadc_seq_short.so" delay=500p)
.include $ROOT/benches/ltadc_supplies.inc
.include $ROOT/benches/ltadc_dut.inc

Vclk clk_src clk_run pulse(0 {vdd} {tf-1n} 2n 2n {tf/2-2n} {tf} 4)
Vclk_run clk_run 0 pulse(0 {vdd} {81*tf-1n} 2n 2n {tf/2-2n} {tf})
Vrstn rstn_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})
Vspeed speed_src 0 {vdd}
Vstart start_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})

Bvin vin 0 V = {v1} + ({v2}-{v1})*u(time-{89*tf}) + ({v3}-{v2})*u(time-{109*tf})
+ + ({v4}-{v3})*u(time-{129*tf}) + ({v5}-{v4})*u(time-{149*tf})
+ + ({v6}-{v5})*u(time-{169*tf})
Bvinp vinp_src 0 V = {vcm+cm_shift} + v(vin)/2
Bvinn vinn_src 0 V = {vcm+cm_shift} - v(vin)/2

.csparam vrefp={vrefp} vrefn={vrefn} t_end={t_end}
.csparam conversions=6
.csparam v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6}

.include $ROOT/benches/ltadc_tol.inc

.control
set num_threads=1
save v(code) v(valid) v(trkh) v(fz) v(coarse) v(xadc.rap) v(xadc.ran) v(xadc.rbp) v(xadc.rbn)
tran 5n $&t_end 0 25n
.endc
.include $ROOT/benches/ltadc_codes.inc
.include $ROOT/benches/ltadc_residues.inc
.end
