// Self-checking bench of the sequencer around the analog model with ideal parameters
// (+params=FILE). It prints one line for every failed check and then the count.

`timescale 1ns / 1ps

module ltadc_seq_tb;

  localparam real LSB_V = 2.0 / 1024;
  localparam real FAST_PERIOD_NS = 250.0;
  localparam real SLOW_PERIOD_NS = 2500.0;
  localparam int  FRAME_CYCLES = 20;
  localparam int  VALID_CYCLE = 18;
  localparam int  HOLDOFF_CYCLES = 80;
  localparam int  VALID_TIMEOUT_CYCLES = 400;
  localparam int  BENCH_RISES = 20000;

  // codes of a conversion that failed already
  localparam int  NO_VALID = -1;
  localparam int  UNKNOWN_DATA = -2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic speed = 1'b1;
  real  period_ns = FAST_PERIOD_NS;
  real  vinp = 0.9;
  real  vinn = 0.9;

  logic noise = 1'b0;
  int   seed = 1;

  `include "ltadc_model_dut.svh"

  // Each half period is read as it starts, so a new period takes effect at the next edge.
  initial
    forever begin
      #(period_ns / 2) clk = 1'b1;
      #(period_ns / 2) clk = 1'b0;
    end

  int failures = 0;

  function void fail(string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endfunction

  // frame monitor

  // Sampled 1 ns after every rise. A frame runs from the rise where the top plates are released
  // (cycle 0) to cycle 19. A reset rise or a change of SPD loads the hold-off, so the next frame
  // must start exactly HOLDOFF_CYCLES rises later; otherwise START is high throughout and frames
  // follow each other every 20 rises.
  int      rises = 0;
  int      frame_cycle = -1;
  int      frame_start = -1;
  int      frame_valids = 0;
  bit      frame_aborted = 1'b0;
  int      holdoff_from = -1;
  realtime holdoff_time;
  int      valid_count = 0;
  int      frame_count = 0;
  int      spd_changes = 0;
  int      spd_change_rise = -1;
  logic    cdac_rst_last = 1'b1;
  logic    valid_last = 1'b0;
  logic    spd_last = 1'b1;

  always @(posedge clk) begin
    #1;
    rises++;
    if (rises > BENCH_RISES) begin
      fail($sformatf("bench still running after %0d rises", BENCH_RISES));
      $display("failures = %0d", failures);
      $finish(0);
    end

    if (frame_cycle >= 0) begin
      frame_cycle++;
      if (frame_cycle >= FRAME_CYCLES) begin
        if (!frame_aborted && frame_valids != 1)
          fail($sformatf("frame from rise %0d gave %0d VALID pulses", frame_start, frame_valids));
        frame_cycle = -1;
      end
    end

    if (rst_n === 1'b0) begin
      if (frame_cycle >= 0)
        frame_aborted = 1'b1;
      frame_cycle = -1;
      holdoff_from = rises;
      holdoff_time = $realtime;
    end

    if (cdac_rst_last === 1'b1 && cdac_rst === 1'b0) begin
      if (frame_cycle >= 0)
        fail($sformatf("frame started in cycle %0d of the previous one", frame_cycle));
      if (holdoff_from >= 0) begin
        if (rises - holdoff_from != HOLDOFF_CYCLES)
          fail($sformatf("frame started %0d rises after the hold-off was loaded, expected %0d",
                         rises - holdoff_from, HOLDOFF_CYCLES));
        if ($realtime - holdoff_time != HOLDOFF_CYCLES * period_ns)
          fail($sformatf("hold-off lasted %0.1f ns, expected %0d cycles of %0.1f ns",
                         $realtime - holdoff_time, HOLDOFF_CYCLES, period_ns));
      end else if (frame_start >= 0 && rises - frame_start != FRAME_CYCLES)
        fail($sformatf("frame started %0d rises after the previous one with START high",
                       rises - frame_start));
      holdoff_from = -1;
      frame_cycle = 0;
      frame_start = rises;
      frame_valids = 0;
      frame_aborted = 1'b0;
      frame_count++;
    end

    if (valid === 1'b1) begin
      valid_count++;
      if (valid_last === 1'b1)
        fail("VALID high for more than one cycle");
      else if (frame_cycle != VALID_CYCLE)
        fail($sformatf("VALID rose in cycle %0d of the frame, expected %0d", frame_cycle, VALID_CYCLE));
      frame_valids++;
    end else if (valid !== 1'b0)
      fail("VALID unknown");

    if (spd !== spd_last) begin
      spd_changes++;
      spd_change_rise = rises;
      if (frame_cycle >= 0)
        fail($sformatf("SPD moved in cycle %0d of a frame", frame_cycle));
      if (spd !== speed)
        fail("SPD moved away from SPEED");
      if (rst_n !== 1'b0) begin
        holdoff_from = rises;
        holdoff_time = $realtime;
      end
    end

    cdac_rst_last = cdac_rst;
    valid_last = valid;
    spd_last = spd;
  end

  // stimulus

  function void apply(real vin);
    vinp = analog.vcm + vin / 2;
    vinn = analog.vcm - vin / 2;
  endfunction

  function int ideal_code(real vin);
    real position;
    position = $floor((vin + 1.0) / LSB_V);
    if (position < 0.0)
      return 0;
    if (position > 1023.0)
      return 1023;
    return int'(position);
  endfunction

  int conversions = 0;

  // The input goes on at the fall after the previous VALID, a cycle before the next sampling edge.
  // A conversion that fails here returns a negative code, which no later check counts again.
  task convert(input real vin, output int code);
    int cycles;
    apply(vin);
    code = NO_VALID;
    cycles = 0;
    while (code == NO_VALID && cycles < VALID_TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (valid === 1'b1) begin
        conversions++;
        if ($isunknown(data)) begin
          fail($sformatf("DATA unknown for %0.4f V", vin));
          code = UNKNOWN_DATA;
        end else
          code = data;
      end
    end
    if (code == NO_VALID)
      fail($sformatf("no VALID within %0d cycles for %0.4f V", VALID_TIMEOUT_CYCLES, vin));
  endtask

  task convert_within(input real vin, input int tolerance, input string label);
    int code, expected;
    convert(vin, code);
    expected = ideal_code(vin);
    if (code >= 0 && (code > expected + tolerance || code < expected - tolerance))
      fail($sformatf("%s: %0.4f V gave code %0d, expected %0d", label, vin, code, expected));
  endtask

  // Returns at the fall in the given cycle of the next frame to reach it.
  task wait_frame_cycle(input int cycle);
    int cycles;
    cycles = 0;
    do begin
      @(posedge clk);
      #2;
      cycles++;
    end while (frame_cycle != cycle && cycles < VALID_TIMEOUT_CYCLES);
    if (frame_cycle != cycle)
      fail($sformatf("no frame reached cycle %0d within %0d cycles", cycle, VALID_TIMEOUT_CYCLES));
    @(negedge clk);
  endtask

  // cases

  // inputs across the range, some a few LSB from coarse transitions
  real ramp [24] = '{-0.9871, -0.8125, -0.6410, -0.5003, -0.3751, -0.2500, -0.1234, -0.0312,
                     -0.0009, 0.0011, 0.0307, 0.0626, 0.1250, 0.2223, 0.3123, 0.4061,
                     0.5001, 0.6245, 0.7500, 0.8124, 0.8760, 0.9377, 0.9689, 0.9951};
  real beyond [6] = '{1.02, -1.02, 1.25, -1.25, 1.5, -1.5};

  task back_to_back();
    foreach (ramp[i])
      convert_within(ramp[i], 1, "back-to-back");
  endtask

  task over_range();
    int code;
    foreach (beyond[i]) begin
      convert(beyond[i], code);
      if (code >= 0 && code != (beyond[i] > 0.0 ? 1023 : 0))
        fail($sformatf("over-range: %0.2f V gave code %0d", beyond[i], code));
    end
  endtask

  task reset_in_cycle_8();
    logic [18:0] tracking, seen;
    apply(0.3456);
    wait_frame_cycle(8);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #1;
    tracking = {1'b1, 1'b1, 5'b0, 6'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
    seen = {cdac_rst, cdac_trk, cdac_up, cdac_dn, cdac_aux, cmp_coarse_clk, hold_trk, fdac_rst,
            fdac_zero, cmp_fine_clk};
    if (seen !== tracking)
      fail($sformatf("reset left the switches at %b, expected %b", seen, tracking));
    rst_n = 1'b1;
    convert_within(-0.4321, 1, "after reset");
    convert_within(0.6789, 1, "after reset");
  endtask

  task speed_change(input logic new_speed, input real new_period_ns, input string label);
    int running_start, code;
    apply(0.1357);
    wait_frame_cycle(8);
    running_start = frame_start;
    #1;
    speed = new_speed;
    period_ns = new_period_ns;
    convert(0.1357, code);
    if (code >= 0 && code != ideal_code(0.1357))
      fail($sformatf("%s: the frame running at the change gave %0d, expected %0d", label, code,
                     ideal_code(0.1357)));
    convert_within(-0.7531, 1, label);
    if (spd !== new_speed)
      fail($sformatf("%s: SPD is %b after the change", label, spd));
    else if (spd_change_rise != running_start + FRAME_CYCLES)
      fail($sformatf("%s: SPD moved %0d rises after the running frame started, expected %0d", label,
                     spd_change_rise - running_start, FRAME_CYCLES));
    convert_within(0.2468, 1, label);
  endtask

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;

    back_to_back();
    over_range();
    reset_in_cycle_8();
    speed_change(1'b0, SLOW_PERIOD_NS, "fast to slow");
    back_to_back();
    speed_change(1'b1, FAST_PERIOD_NS, "slow to fast");
    over_range();

    if (spd_changes != 2)
      fail($sformatf("SPD changed %0d times, expected 2", spd_changes));
    if (valid_count != conversions || conversions < 60)
      fail($sformatf("%0d VALID pulses for %0d conversions", valid_count, conversions));

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
