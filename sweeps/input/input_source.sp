Input source resistance in fast mode: both coarse DACs track a full-scale step
.param tclk={1/fclk_fast}
.param fast=1
.param rsrc=7k
.include $ROOT/sweeps/input/input_source.inc
.end
