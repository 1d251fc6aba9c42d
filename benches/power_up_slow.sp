Power-up of the whole converter in slow mode: the first three conversions after the reset hold-off

* RST_N is released 200 us after VDD reaches 1.62 V, the shortest wait of the datasheet.
.param tclk={1/fclk_slow} speed_level=0 t_release=200u tmax={tclk/20}

.include $ROOT/benches/ltadc_power_up.inc
.include $ROOT/benches/ltadc_slow_tol.inc
.end
