// Sequencer of the lagless two-step ADC.
//
// A conversion is a 20-cycle frame that starts at the first rising CLK edge with START high
// and no hold-off pending. The rising-edge registers count the frame, run the fine search and
// assemble the code; the falling-edge registers take the coarse decisions, switch the coarse
// DACs and open the hold switches. Comparator clocks and the input-switch control are the XOR
// or AND of one register from each edge, so every output edge comes from a single register.
// SPEED is registered only between frames, and a change (or a reset) holds START off for
// HOLDOFF_CYCLES cycles of the new clock while the bias lines settle.

module ltadc_seq #(
  parameter int HOLDOFF_CYCLES = 80
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       speed,
  input  logic       cmp_coarse,
  input  logic       cmp_fine,

  output logic       cdac_rst,
  output logic       cdac_trk,
  output logic [5:1] cdac_up,
  output logic [6:1] cdac_dn,
  output logic       cdac_aux,
  output logic       cmp_coarse_clk,
  output logic       hold_trk,
  output logic       fdac_rst,
  output logic       fdac_zero,
  output logic [5:0] fdac_code,
  output logic       cmp_fine_clk,
  output logic       spd,
  output logic [9:0] data,
  output logic       valid
);

  localparam int FRAME_LAST = 19;
  localparam int HOLDOFF_WIDTH = $clog2(HOLDOFF_CYCLES + 1);

  // frame counter, rising edge

  logic                     busy;
  logic [4:0]               cycle;
  logic                     speed_q;
  logic [HOLDOFF_WIDTH-1:0] holdoff;

  logic       ready;
  logic       busy_next;
  logic [4:0] cycle_next;

  assign ready = !busy || cycle == 5'(FRAME_LAST);

  always_comb begin
    busy_next  = busy;
    cycle_next = cycle + 5'd1;
    if (!rst_n) begin
      busy_next  = 1'b0;
      cycle_next = '0;
    end else if (ready) begin
      cycle_next = '0;
      busy_next  = start && speed == speed_q && holdoff == '0;
    end
  end

  always_ff @(posedge clk) begin
    busy  <= busy_next;
    cycle <= cycle_next;

    if (!rst_n || (ready && speed != speed_q)) begin
      speed_q <= speed;
      holdoff <= HOLDOFF_WIDTH'(HOLDOFF_CYCLES - 1);
    end else if (ready && holdoff != '0) begin
      holdoff <= holdoff - 1'b1;
    end
  end

  assign spd = speed_q;

  // coarse decisions, falling edge

  logic [5:0] coarse;
  logic       trk_fall;
  logic       coarse_clk_fall;
  logic       coarse_clk_rise;

  always_ff @(negedge clk) begin
    coarse_clk_fall <= rst_n && coarse_clk_rise;

    if (!rst_n || !busy || cycle >= 5'd12) begin
      cdac_up  <= '0;
      cdac_dn  <= '0;
      cdac_aux <= 1'b0;
      hold_trk <= 1'b0;
      trk_fall <= 1'b1;
    end else begin
      trk_fall <= cycle != 5'd0;
      hold_trk <= cycle >= 5'd6 && cycle <= 5'd10;

      if (cycle >= 5'd1 && cycle <= 5'd5) begin
        cdac_up[cycle]  <= cmp_coarse;
        cdac_dn[cycle]  <= !cmp_coarse;
      end

      if (cycle == 5'd6) begin
        cdac_dn[6] <= !cmp_coarse;
        cdac_aux   <= 1'b1;
      end

      if (cycle >= 5'd1 && cycle <= 5'd6)
        coarse[6 - cycle] <= cmp_coarse;
    end
  end

  // switch phases and fine search, rising edge

  logic       trk_rise;
  logic       fine_clk_rise;
  logic       fine_clk_fall;
  logic [5:0] fine_final;
  logic [11:0] code_sum;

  always_ff @(posedge clk) begin
    cdac_rst  <= !(busy_next && cycle_next <= 5'd11);
    trk_rise  <= !(busy_next && cycle_next >= 5'd1 && cycle_next <= 5'd11);
    fdac_rst  <= !(busy_next && cycle_next >= 5'd11 && cycle_next <= 5'd17);
    fdac_zero <= !(busy_next && cycle_next >= 5'd12 && cycle_next <= 5'd17);

    if (!rst_n)
      coarse_clk_rise <= 1'b0;
    else if (busy_next && cycle_next >= 5'd1 && cycle_next <= 5'd6)
      coarse_clk_rise <= !coarse_clk_fall;
    else
      coarse_clk_rise <= coarse_clk_fall;

    fine_clk_rise <= rst_n && fine_clk_fall;

    if (!rst_n) begin
      fdac_code <= '0;
      data      <= '0;
      valid     <= 1'b0;
    end else begin
      valid <= busy_next && cycle_next == 5'd18;

      // The decision of each fine cycle is read at the next rise, where the following
      // trial bit is set; cycle 18 reads the last one.
      if (busy && cycle == 5'd11)
        fdac_code <= 6'b100000;
      else if (busy && cycle >= 5'd12 && cycle <= 5'd16)
        fdac_code <= fine_step(fdac_code, cmp_fine, 3'(5'd17 - cycle));
      else if (busy && cycle == 5'd17)
        fdac_code <= fine_final;

      if (busy && cycle == 5'd17)
        data <= clip_code(code_sum);
    end
  end

  assign fine_final = {fdac_code[5:1], cmp_fine};
  assign code_sum   = {2'b00, coarse, 4'b0000} + {6'b0, fine_final} - 12'd24;

  // fine comparator clock, falling edge

  always_ff @(negedge clk) begin
    if (!rst_n)
      fine_clk_fall <= 1'b0;
    else if (busy && cycle >= 5'd12 && cycle <= 5'd17)
      fine_clk_fall <= !fine_clk_rise;
    else
      fine_clk_fall <= fine_clk_rise;
  end

  assign cmp_coarse_clk = coarse_clk_rise ^ coarse_clk_fall;
  assign cmp_fine_clk   = fine_clk_fall ^ fine_clk_rise;
  assign cdac_trk       = trk_rise & trk_fall;

  // Keep the decided bit, clear the trial one and set the next trial bit.
  function automatic logic [5:0] fine_step(logic [5:0] trial, logic decision, logic [2:0] bit_index);
    logic [5:0] result;
    result = trial;
    result[bit_index]     = decision;
    result[bit_index - 1] = 1'b1;
    return result;
  endfunction

  function automatic logic [9:0] clip_code(logic [11:0] sum);
    if (sum[11])
      return 10'd0;
    else if (sum > 12'd1023)
      return 10'd1023;
    else
      return sum[9:0];
  endfunction

endmodule
