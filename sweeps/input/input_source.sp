Input source resistance in fast mode: both coarse DACs track a full-scale step
.param tclk={1/fclk_fast}
.param fast=1

* At ss_cold the top-plate reset switches add about 130 ns of their own, so the source gets
* well under the 9.1 kohm that 2.0 us over 9.2 time constants of 23.8 pF would allow.
.param rsrc=4k
.include $ROOT/sweeps/input/input_source.inc
.end
