Power-up of the whole converter in slow mode, RST_N released after the time of the parameter release

.param tclk={1/fclk_slow} speed_level=0 t_release={release} tmax={tclk/20}

.include $ROOT/benches/ltadc_power_up.inc
.include $ROOT/benches/ltadc_slow_tol.inc
.end
