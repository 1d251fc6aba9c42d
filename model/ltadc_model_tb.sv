`timescale 1ns / 1ps

// Model bench: the sequencer around the analog model, converting a list of inputs or finding the
// transition levels.
//
// Its tasks are static because vvp 13 crashed on the nested automatic ones of the level search.

module ltadc_model_tb;

  localparam real LSB_V = 2.0 / 1024;
  localparam int  LEVELS = 1023;
  localparam real FAST_PERIOD_NS = 250.0;
  localparam real SLOW_PERIOD_NS = 2500.0;

  // Reset, the 80-cycle hold-off and one frame fit well inside this; a bench that waits longer
  // for VALID has a broken sequencer or model.
  localparam int VALID_TIMEOUT_CYCLES = 200;

  // A level further than the search limit from its expected place counts as not found.
  localparam real BRACKET_GROWTH = 3.0;
  localparam real SEARCH_LIMIT_V = 0.25;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic speed = 1'b1;
  real  period_ns = 0.0;
  real  vinp = 0.9;
  real  vinn = 0.9;
  logic noise = 1'b0;
  int   seed = 1;

  `include "ltadc_model_dut.svh"

  initial begin
    wait (period_ns > 0.0);
    forever #(period_ns / 2) clk = !clk;
  end

  // stimulus

  task apply(real vin);
    vinp = analog.vcm + vin / 2;
    vinn = analog.vcm - vin / 2;
  endtask

  // Reset at the first four rises, as the transistor benches do, then START stays high. The
  // first frame starts after the hold-off that the reset loads.
  task power_up();
    rst_n = 1'b0;
    start = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
  endtask

  int conversions = 0;

  // The input goes on at the fall after the previous VALID, a cycle before the next sampling edge.
  task convert(input real vin, output int code);
    apply(vin);
    @(posedge valid);
    @(negedge clk);
    if ($isunknown(data))
      $fatal(1, "DATA is unknown at VALID");
    code = data;
    conversions++;
  endtask

  // watchdog, woken once every VALID_TIMEOUT_CYCLES rather than at every cycle
  initial begin
    int seen;
    wait (period_ns > 0.0);
    forever begin
      seen = conversions;
      #(VALID_TIMEOUT_CYCLES * period_ns);
      if (conversions == seen)
        $fatal(1, "no VALID within %0d cycles", VALID_TIMEOUT_CYCLES);
    end
  end

  // files

  real inputs [$];

  task read_inputs(input string path);
    int    file, number, status;
    string line, word, extra;
    real   value;
    inputs.delete();
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      status = $sscanf(line, "%s %s", word, extra);
      if (status <= 0 || word[0] == "#")
        continue;
      if (status != 1 || $sscanf(word, "%f%s", value, extra) != 1 || value != value ||
          value - value != 0.0)
        $fatal(1, "%s:%0d: not one number: %s", path, number, line);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "%s holds no values", path);
  endtask

  function string required(string name);
    string value, format;
    format = {name, "=%s"};
    if (!$value$plusargs(format, value))
      $fatal(1, "no +%s=", name);
    return value;
  endfunction

  // codes mode

  task run_codes();
    string inputs_path, codes_path, text, extra;
    int    file, code;

    inputs_path = required("inputs");
    codes_path = required("codes");
    noise = 1'b1;
    if ($value$plusargs("noise=%s", text)) begin
      if (text == "0")
        noise = 1'b0;
      else if (text != "1")
        $fatal(1, "+noise=%s: expected 0 or 1", text);
    end
    if ($value$plusargs("seed=%s", text)) begin
      if ($sscanf(text, "%d%s", seed, extra) != 1)
        $fatal(1, "+seed=%s: not an integer", text);
    end
    read_inputs(inputs_path);

    file = $fopen(codes_path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", codes_path);
    power_up();
    foreach (inputs[i]) begin
      convert(inputs[i], code);
      $fdisplay(file, "%0d", code);
    end
    $fclose(file);
  endtask

  // levels mode

  int trials = 0;

  // Both conversions see the same input, so the hold memory of the second one sees DC.
  task trial(input real vin, output int code);
    int first;
    convert(vin, first);
    convert(vin, code);
    trials++;
  endtask

  // T(k), the lowest input whose code reaches k. The search starts at the expected place and
  // steps away from it, each step BRACKET_GROWTH times longer than the last, until the code
  // crosses k. The bracket left by the last two steps is then halved down to the resolution.
  task find_level(input int k, input real expected, input real resolution, output real level,
                  output real center);
    real below, above, middle, step;
    int  code;

    step = resolution;
    middle = expected - resolution / 2;
    trial(middle, code);
    if (code >= k) begin
      above = middle;
      below = above - step;
      trial(below, code);
      while (code >= k) begin
        above = below;
        step *= BRACKET_GROWTH;
        below = above - step;
        if (below < expected - SEARCH_LIMIT_V)
          $fatal(1, "transition level %0d not found above %.6f V", k, expected - SEARCH_LIMIT_V);
        trial(below, code);
      end
    end else begin
      below = middle;
      above = below + step;
      trial(above, code);
      while (code < k) begin
        below = above;
        step *= BRACKET_GROWTH;
        above = below + step;
        if (above > expected + SEARCH_LIMIT_V)
          $fatal(1, "transition level %0d not found below %.6f V", k, expected + SEARCH_LIMIT_V);
        trial(above, code);
      end
    end

    while (above - below > resolution) begin
      middle = (below + above) / 2;
      trial(middle, code);
      if (code >= k)
        above = middle;
      else
        below = middle;
    end
    level = above;
    center = (below + above) / 2;
  endtask

  task run_levels();
    string levels_path, text, extra;
    real   resolution, expected;
    real   level [LEVELS + 1];
    real   center [LEVELS + 1];
    int    file;

    levels_path = required("levels");
    resolution = 1e-7;
    if ($value$plusargs("resolution=%s", text)) begin
      if ($sscanf(text, "%f%s", resolution, extra) != 1 || !(resolution > 0.0) || resolution > LSB_V)
        $fatal(1, "+resolution=%s: expected a positive value below one LSB", text);
    end
    if ($value$plusargs("noise=%s", text) && text != "0")
      $fatal(1, "levels are found with the noise off, not +noise=%s", text);
    noise = 1'b0;

    file = $fopen(levels_path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", levels_path);
    power_up();

    // The fine steps repeat from one coarse step to the next, scaled by the mismatch of each
    // step. A code is expected as wide as the code 16 below it, times the ratio of the widths of
    // the codes just below the two. Bracket centres predict better than the levels written.
    for (int k = 1; k <= LEVELS; k++) begin
      if (k == 1)
        expected = -1.0 + LSB_V;
      else if (k <= 3)
        expected = center[k - 1] + LSB_V;
      else if (k <= 18 || center[k - 17] - center[k - 18] <= resolution)
        expected = center[k - 1] + (center[k - 1] - center[k - 2]);
      else
        expected = center[k - 1] + (center[k - 16] - center[k - 17]) *
                   (center[k - 1] - center[k - 2]) / (center[k - 17] - center[k - 18]);
      find_level(k, expected, resolution, level[k], center[k]);
      $fdisplay(file, "%.10e", level[k]);
    end
    $fclose(file);
    $display("trials = %0d", trials);
  endtask

  initial begin
    string mode, speed_text;
    mode = required("mode");
    speed_text = required("speed");
    if (speed_text == "fast") begin
      speed = 1'b1;
      period_ns = FAST_PERIOD_NS;
    end else if (speed_text == "slow") begin
      speed = 1'b0;
      period_ns = SLOW_PERIOD_NS;
    end else
      $fatal(1, "+speed=%s: expected fast or slow", speed_text);

    if (mode == "codes")
      run_codes();
    else if (mode == "levels")
      run_levels();
    else
      $fatal(1, "+mode=%s: expected codes or levels", mode);
    $finish(0);
  end

endmodule
