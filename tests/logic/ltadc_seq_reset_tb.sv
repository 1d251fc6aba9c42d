// Reset test of the sequencer: after reset every output must be known, with the comparator
// inputs still unknown.

`timescale 1ns / 1ps

module ltadc_seq_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic speed = 1'b1;
  logic cmp_coarse = 1'bx;
  logic cmp_fine = 1'bx;

  logic       cdac_rst, cdac_trk, cdac_aux, cmp_coarse_clk, hold_trk;
  logic [5:1] cdac_up;
  logic [6:1] cdac_dn;
  logic       fdac_rst, fdac_zero, cmp_fine_clk, spd, valid;
  logic [5:0] fdac_code;
  logic [9:0] data;

  ltadc_seq dut (.*);

  always #125 clk = !clk;

  logic [36:0] outputs;
  assign outputs = {cdac_rst, cdac_trk, cdac_up, cdac_dn, cdac_aux, cmp_coarse_clk, hold_trk,
                    fdac_rst, fdac_zero, fdac_code, cmp_fine_clk, spd, data, valid};

  integer unknown;

  initial begin
    repeat (3) @(posedge clk);
    #10;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown++;
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
