CDAC transfer in slow mode: sampled input and coarse steps on CDAC A and CDAC B
.param tclk={1/fclk_slow}
.param fast=0
.include $ROOT/benches/blocks/cdac_transfer.inc
.end
