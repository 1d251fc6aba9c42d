Input source resistance in slow mode: both coarse DACs track a full-scale step
.param tclk={1/fclk_slow}
.param fast=0

* 20 us over 9.2 time constants leaves about 2.2 us, and ss_cold reads 0.1 LSB near 75 kohm.
.param rsrc=70k
.include $ROOT/sweeps/input/input_source.inc
.end
