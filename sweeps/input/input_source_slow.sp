Input source resistance in slow mode: both coarse DACs track a full-scale step
.param tclk={1/fclk_slow}
.param fast=0
.param rsrc=70k
.include $ROOT/sweeps/input/input_source.inc
.end
