// ngspice d_cosim wrapper. vlnggen orders ports by its own rule and its shim reads no output
// bit past 31, so the sequencer meets the circuit through one input vector and two output
// vectors; the Makefile checks the order that vlnggen reads them in.

module ltadc_seq_cosim #(
  parameter int HOLDOFF_CYCLES = 80
) (
  input  logic [5:0]  din,
  output logic [25:0] ctrl,
  output logic [10:0] code
);

  ltadc_seq #(.HOLDOFF_CYCLES(HOLDOFF_CYCLES)) sequencer (
    .clk            (din[0]),
    .rst_n          (din[1]),
    .start          (din[2]),
    .speed          (din[3]),
    .cmp_coarse     (din[4]),
    .cmp_fine       (din[5]),
    .cdac_rst       (ctrl[0]),
    .cdac_trk       (ctrl[1]),
    .cdac_up        (ctrl[6:2]),
    .cdac_dn        (ctrl[12:7]),
    .cdac_aux       (ctrl[13]),
    .cmp_coarse_clk (ctrl[14]),
    .hold_trk       (ctrl[15]),
    .fdac_rst       (ctrl[16]),
    .fdac_zero      (ctrl[17]),
    .fdac_code      (ctrl[23:18]),
    .cmp_fine_clk   (ctrl[24]),
    .spd            (ctrl[25]),
    .data           (code[9:0]),
    .valid          (code[10])
  );

endmodule
