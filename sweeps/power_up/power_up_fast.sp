Power-up of the whole converter in fast mode, RST_N released after the time of the parameter release

.param tclk={1/fclk_fast} speed_level={vdd} t_release={release} tmax=25n

.include $ROOT/benches/ltadc_power_up.inc
.end
