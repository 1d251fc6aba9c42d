Power-up of the whole converter in fast mode: the first three conversions after the reset hold-off

* RST_N is released 20 us after VDD reaches 1.62 V, the shortest wait of the datasheet.
.param tclk={1/fclk_fast} speed_level={vdd} t_release=20u tmax=25n

.include $ROOT/benches/ltadc_power_up.inc
.end
