CDAC transfer in fast mode: sampled input and coarse steps on CDAC A and CDAC B
.param tclk={1/fclk_fast}
.param fast=1
.include $ROOT/benches/blocks/cdac_transfer.inc
.end
