* Power-up of the whole converter: every source ramps with VDD, then the first three conversions
* after the reset hold-off. Needs the .params tclk (clock period), speed_level (VDD for fast, 0
* for slow), t_release (RST_N release after VDD reaches 1.62 V) and tmax (largest step).

.param t_ramp=1u
.param lsb={2*(vrefp - vrefn)/1024}
.param vin={0.5 + lsb/2}
.param t_supply={t_ramp*min(1.62/vdd, 1)}
.param t_rstn={t_supply + t_release}

* Timeline in clock rises. The first rise after the release ends the reset, the 80-cycle
* hold-off counts from it, and three frames follow back to back. The last VALID falls at rise
* first_rise + 138, or one later if the release lands on a rise.
.param first_rise={ceil(t_rstn/tclk)}
.param t_end={(first_rise + 141)*tclk}

.include $ROOT/cells/ltadc_analog.spice
.model ltadc_seq_model d_cosim(simulation="$ROOT/build/seq/ltadc_seq.so" delay=500p)
.include $ROOT/benches/ltadc_dut.inc

* supplies, references, bias current and input, all from zero in t_ramp
Vvdd vdd_src 0 pwl(0 0 {t_ramp} {vdd})
Vvrefp vrefp_src 0 pwl(0 0 {t_ramp} {vrefp})
Vvrefn vrefn_src 0 pwl(0 0 {t_ramp} {vrefn})
Vvcm vcm_src 0 pwl(0 0 {t_ramp} {vcm})
Vibias_sup ibias_sup 0 pwl(0 0 {t_ramp} {vdd})
Iibias ibias_sup ibias pwl(0 0 {t_ramp} {ibias})
Vvinp vinp_src 0 pwl(0 0 {t_ramp} {vcm + vin/2})
Vvinn vinn_src 0 pwl(0 0 {t_ramp} {vcm - vin/2})

* The clock runs from the start and its level follows the supply. The sequencer's bridges drive
* the control lines at the full VDD level from the start, which matters only during the ramp.
Vramp ramp 0 pwl(0 0 {t_ramp} 1)
Vclk clk_full 0 pulse(0 {vdd} {tclk-1n} 2n 2n {tclk/2-2n} {tclk})
Bclk clk_src 0 V = v(clk_full) * v(ramp)
Vstart start_src 0 pwl(0 0 {t_ramp} {vdd})
Vspeed speed_src 0 pwl(0 0 {t_ramp} {speed_level})
Vrstn rstn_src 0 pwl(0 0 {t_rstn} 0 {t_rstn+2n} {vdd})

.csparam tmax={tmax} t_end={t_end} t_release={t_release} t_rstn={t_rstn}
.csparam vrefp={vrefp} vrefn={vrefn}
.csparam conversions=3
.csparam v1={vin} v2={vin} v3={vin}

.include $ROOT/benches/ltadc_tol.inc

* No operating point: every node starts at zero with the sources.
.control
set num_threads=1
save v(code) v(valid) v(trkh) v(fz) v(coarse) v(xadc.rap) v(xadc.ran) v(xadc.rbp) v(xadc.rbn)
tran 5n $&t_end 0 $&tmax uic
print t_release t_rstn
.endc
.include $ROOT/benches/ltadc_codes.inc
.include $ROOT/benches/ltadc_residues.inc
