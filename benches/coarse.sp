Coarse transitions and channel memory of the whole converter in fast mode

.param tf={1/fclk_fast}
.param full_scale={vrefp-vrefn} lsb={2*full_scale/1024}

* Inputs in LSB above the bottom of the range. Conversions 1 to 6 sit 2.3 and 0.6 LSB below the
* coarse transitions at codes 128, 512 and 768 (-0.75, 0 and +0.5 V), and conversions 13 to 18
* as far above them. Conversions 7 to 12 are the multiplexer case: two channels 15.4 and 0.6 LSB
* into the step of coarse code 40, each converted twice and then alternating.
.param v1={125.7*lsb-full_scale} v2={127.4*lsb-full_scale} v3={509.7*lsb-full_scale}
+ v4={511.4*lsb-full_scale} v5={765.7*lsb-full_scale} v6={767.4*lsb-full_scale}
+ v7={655.4*lsb-full_scale} v8={655.4*lsb-full_scale} v9={640.6*lsb-full_scale}
+ v10={640.6*lsb-full_scale} v11={655.4*lsb-full_scale} v12={640.6*lsb-full_scale}
+ v13={128.6*lsb-full_scale} v14={130.3*lsb-full_scale} v15={512.6*lsb-full_scale}
+ v16={514.3*lsb-full_scale} v17={768.6*lsb-full_scale} v18={770.3*lsb-full_scale}

* The lower sides come first and the upper sides last, so that each conversion beside a
* transition follows one whose residue sits at the same end of a coarse step, and the held
* rails' memory of the previous sample stays out of the steps. The first follows the reset, where
* both held residues are near zero and a memory of them scales Ra and Rb alike.

* Reset is taken at rises 1 to 4, where the speed register turns fast, and the clock then stops
* until rise 81 while the bias lines settle. The short hold-off of the sequencer ends at rise 83,
* conversion n starts at rise 64 + 20*n and its input is applied in cycle 5 of the conversion
* before it.
.param t_end={447*tf}

.include $ROOT/cells/ltadc_analog.spice
.model ltadc_seq_model d_cosim(simulation="$ROOT/build/seq_short/ltadc_seq_short.so" delay=500p)
.include $ROOT/benches/ltadc_supplies.inc
.include $ROOT/benches/ltadc_dut.inc

Vclk clk_src clk_run pulse(0 {vdd} {tf-1n} 2n 2n {tf/2-2n} {tf} 4)
Vclk_run clk_run 0 pulse(0 {vdd} {81*tf-1n} 2n 2n {tf/2-2n} {tf})
Vrstn rstn_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})
Vspeed speed_src 0 {vdd}
Vstart start_src 0 pwl(0 0 {4.5*tf} 0 {4.5*tf+2n} {vdd})

Vvin vin 0 pwl(0 {v1} {89*tf} {v1} {89*tf+2n} {v2} {109*tf} {v2} {109*tf+2n} {v3} {129*tf} {v3}
+ {129*tf+2n} {v4} {149*tf} {v4} {149*tf+2n} {v5} {169*tf} {v5} {169*tf+2n} {v6} {189*tf} {v6}
+ {189*tf+2n} {v7} {209*tf} {v7} {209*tf+2n} {v8} {229*tf} {v8} {229*tf+2n} {v9} {249*tf} {v9}
+ {249*tf+2n} {v10} {269*tf} {v10} {269*tf+2n} {v11} {289*tf} {v11} {289*tf+2n} {v12} {309*tf}
+ {v12} {309*tf+2n} {v13} {329*tf} {v13} {329*tf+2n} {v14} {349*tf} {v14} {349*tf+2n} {v15}
+ {369*tf} {v15} {369*tf+2n} {v16} {389*tf} {v16} {389*tf+2n} {v17} {409*tf} {v17} {409*tf+2n}
+ {v18})
Bvinp vinp_src 0 V = {vcm} + v(vin)/2
Bvinn vinn_src 0 V = {vcm} - v(vin)/2

.csparam vrefp={vrefp} vrefn={vrefn} t_end={t_end}
.csparam conversions=18 mux_first=7 mux_last=12
.csparam v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6} v7={v7} v8={v8} v9={v9} v10={v10}
+ v11={v11} v12={v12} v13={v13} v14={v14} v15={v15} v16={v16} v17={v17} v18={v18}

.include $ROOT/benches/ltadc_tol.inc

.control
set num_threads=1
save v(code) v(valid) v(trkh) v(fz) v(coarse) v(xadc.rap) v(xadc.ran) v(xadc.rbp) v(xadc.rbn)
tran 5n $&t_end 0 25n
print mux_first mux_last
.endc
.include $ROOT/benches/ltadc_codes.inc
.include $ROOT/benches/ltadc_residues.inc
.end
