`timescale 1ns / 1ps

// Real-number model of ltadc_analog: both coarse DACs, the coarse comparator, the two residue
// amplifiers with their held rails, the fine DAC and the fine comparator. It keeps no waveforms.
// Each node voltage is worked out from the switch states and the measured weights of the
// parameter file (+params=PATH) at the instant something samples it: a comparator clock rising,
// the hold switches opening or a reset switch releasing a node.
//
// VINP and VINN are the two input pins in volts. NOISE low turns every noise source off, and
// SEED starts the one generator that all of them share. CMPC and CMPF stay unknown until their
// first decision, as the latches of the comparators would.

module ltadc_analog_model #(
  parameter real DECISION_DELAY_NS = 2.0
) (
  input  real        VINP,
  input  real        VINN,
  input  logic       RST,
  input  logic       TRK,
  input  logic [5:1] UP,
  input  logic [6:1] DN,
  input  logic       AUX,
  input  logic       CKC,
  input  logic       TRKH,
  input  logic       FRST,
  input  logic       FZ,
  input  logic [5:0] F,
  input  logic       CKF,
  input  logic       SPD,
  input  logic       NOISE,
  input  int         SEED,
  output logic       CMPC,
  output logic       CMPF
);

  localparam int DAC_A = 0, DAC_B = 1;
  localparam int SIDE_P = 0, SIDE_N = 1;
  localparam int FAST = 0, SLOW = 1;
  localparam int RAP = 0, RAN = 1, RBP = 2, RBN = 3;

  // coarse groups: h1..h5, l1..l5, u6, t, aux
  localparam int CDAC_GROUPS = 13;
  localparam int GROUP_U6 = 10, GROUP_T = 11, GROUP_AUX = 12;

  // fine groups: b32, b16, b8, b4, b2, b1, x
  localparam int FDAC_GROUPS = 7;
  localparam int GROUP_X = 6;

  // Five cycles from the fall of cycle 6 to the fall of cycle 11. A hold window cut short by a
  // reset keeps more of the previous value, so the memory is scaled as a single pole.
  localparam real HOLD_WINDOW_FAST_NS = 1250.0;
  localparam real HOLD_WINDOW_SLOW_NS = 12500.0;

  real vdd, vrefp, vrefn, vcm;
  real cdac_weight [2][2][CDAC_GROUPS];
  real cdac_offset [2][2];
  int  core_points;
  real core_vin [];
  real core_rail [];
  real hold_memory [2];
  real fdac_weight [2][FDAC_GROUPS];
  real fdac_offset [2];
  real cmp_coarse_offset, cmp_fine_offset;
  real noise_cmp_coarse, noise_cmp_fine, noise_sample, noise_hold [2], noise_fdac;
  real fdac_flat [2 * FDAC_GROUPS];
  real fdac_total [2];

  // parameter file

  // Names of one speed's tables, or the noise figures, may be left out of a file when a run never
  // uses them (a mismatch run is noise-free); using them then is a fatal error.
  localparam int NEEDED = 0, OPTIONAL_NOISE = 1, OPTIONAL_FAST = 2, OPTIONAL_SLOW = 3;
  localparam int OPTIONAL_FAST_NOISE = 4, OPTIONAL_SLOW_NOISE = 5;

  string param_name [$];
  int    param_size [$];
  int    param_first [$];
  int    param_group [$];
  bit    group_absent [6];
  real   param_value [];
  bit    param_seen [];
  string params_path;
  int    param_count = 0;

  function automatic string cdac_group_name(int group);
    if (group < 5)
      return $sformatf("h%0d", group + 1);
    else if (group < 10)
      return $sformatf("l%0d", group - 4);
    else if (group == GROUP_U6)
      return "u6";
    else if (group == GROUP_T)
      return "t";
    return "aux";
  endfunction

  // Icarus loses a $sformatf result inside a conditional operator, so these use if.
  function automatic string fdac_group_name(int group);
    if (group == GROUP_X)
      return "x";
    return $sformatf("b%0d", 32 >> group);
  endfunction

  function automatic string side_name(int side);
    if (side == SIDE_P)
      return "p";
    return "n";
  endfunction

  function automatic string cdac_prefix(int dac, int side);
    if (dac == DAC_A)
      return {"cdac_a_", side_name(side), "_"};
    return {"cdac_b_", side_name(side), "_"};
  endfunction

  function automatic void declare(string name, int size, int group);
    param_first.push_back(param_name.size() == 0 ? 0 : param_first[$] + param_size[$]);
    param_name.push_back(name);
    param_size.push_back(size);
    param_group.push_back(group);
    param_count++;
  endfunction

  // The search starts after the last name found, since files list the names in this order.
  int param_hint = 0;

  function automatic int find_param(string name);
    int slot;
    for (int i = 0; i < param_count; i++) begin
      slot = (param_hint + i) % param_count;
      if (param_name[slot] == name) begin
        param_hint = slot + 1;
        return slot;
      end
    end
    return -1;
  endfunction

  function automatic real get(string name);
    return param_value[param_first[find_param(name)]];
  endfunction

  function automatic int first_of(string name);
    return param_first[find_param(name)];
  endfunction

  function automatic void declare_all(int points);
    declare("vdd", 1, NEEDED);
    declare("vrefp", 1, NEEDED);
    declare("vrefn", 1, NEEDED);
    declare("vcm", 1, NEEDED);
    foreach (cdac_offset[dac, side]) begin
      for (int group = 0; group < CDAC_GROUPS; group++)
        declare({cdac_prefix(dac, side), cdac_group_name(group)}, 1, NEEDED);
      declare({cdac_prefix(dac, side), "offset"}, 1, NEEDED);
    end
    declare("core_points", 1, NEEDED);
    declare("core_vin", points, NEEDED);
    for (int speed = FAST; speed <= SLOW; speed++) begin
      for (int rail = RAP; rail <= RBN; rail++)
        declare({"core_", speed_name(speed), "_", rail_name(rail)}, points, OPTIONAL_FAST + speed);
      declare({"hold_", speed_name(speed), "_memory"}, 1, OPTIONAL_FAST + speed);
    end
    foreach (fdac_offset[side]) begin
      for (int group = 0; group < FDAC_GROUPS; group++)
        declare({"fdac_", side_name(side), "_", fdac_group_name(group)}, 1, NEEDED);
      declare({"fdac_", side_name(side), "_offset"}, 1, NEEDED);
    end
    declare("cmp_coarse_offset", 1, NEEDED);
    declare("cmp_fine_offset", 1, NEEDED);
    declare("noise_cmp_coarse", 1, OPTIONAL_NOISE);
    declare("noise_cmp_fine", 1, OPTIONAL_NOISE);
    declare("noise_sample", 1, OPTIONAL_NOISE);
    declare("noise_fast_hold", 1, OPTIONAL_FAST_NOISE);
    declare("noise_slow_hold", 1, OPTIONAL_SLOW_NOISE);
    declare("noise_fdac", 1, OPTIONAL_NOISE);
    param_value = new[param_first[$] + param_size[$]];
    param_seen = new[param_value.size()];
  endfunction

  function automatic string speed_name(int speed);
    if (speed == FAST)
      return "fast";
    return "slow";
  endfunction

  function automatic string rail_name(int rail);
    case (rail)
      RAP: return "rap";
      RAN: return "ran";
      RBP: return "rbp";
      default: return "rbn";
    endcase
  endfunction

  // Splits "name" or "name[i]" into its base and index (-1 for a scalar). The base is checked
  // later against the declared names, so only the index is parsed here.
  task automatic split_name(input string text, output bit ok, output string base, output int index);
    int    last, open_at;
    string digits;
    ok = 1'b0;
    index = -1;
    base = text;
    last = text.len() - 1;
    if (last < 0)
      return;
    if (text[last] != "]") begin
      ok = 1'b1;
      return;
    end
    open_at = last - 1;
    while (open_at > 0 && text[open_at] >= "0" && text[open_at] <= "9")
      open_at--;
    if (open_at <= 0 || open_at == last - 1 || text[open_at] != "[")
      return;
    base = text.substr(0, open_at - 1);
    digits = text.substr(open_at + 1, last - 1);
    index = digits.atoi();
    ok = 1'b1;
  endtask

  // Static, because vvp 13 crashes on the size of a queue declared in an automatic task.
  task load_params();
    int    file, status, number;
    string line, name_text, value_text, extra, base;
    real   value;
    int    index, slot, points, first, lines;
    bit    name_ok;
    string line_base [$];
    int    line_index [$];
    real   line_value [$];
    int    line_number [$];

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE");
    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", params_path);

    // syntax of every line
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      status = $sscanf(line, "%s %s %s", name_text, value_text, extra);
      if (status <= 0)
        continue;
      if (name_text[0] == "#")
        continue;
      split_name(name_text, name_ok, base, index);
      if (status != 2 || !name_ok)
        $fatal(1, "%s:%0d: not a 'name value' line: %s", params_path, number, line);
      if ($sscanf(value_text, "%f%s", value, extra) != 1 || value != value || value - value != 0.0)
        $fatal(1, "%s:%0d: not a number: %s", params_path, number, value_text);
      line_base.push_back(base);
      line_index.push_back(index);
      line_value.push_back(value);
      line_number.push_back(number);
    end
    $fclose(file);

    // table length first, since it sets the expected names
    points = 0;
    lines = line_base.size();
    for (int i = 0; i < lines; i++)
      if (line_base[i] == "core_points" && line_index[i] < 0)
        points = int'(line_value[i]);
    if (points < 3 || points % 2 == 0)
      $fatal(1, "%s: core_points must be odd and at least 3", params_path);
    declare_all(points);

    slot = -1;
    for (int i = 0; i < lines; i++) begin
      if (slot < 0 || line_base[i] != param_name[slot])
        slot = find_param(line_base[i]);
      if (slot < 0)
        $fatal(1, "%s:%0d: unknown name %s", params_path, line_number[i], line_base[i]);
      if ((param_size[slot] == 1) != (line_index[i] < 0) || line_index[i] >= param_size[slot])
        $fatal(1, "%s:%0d: %s has no element %0d", params_path, line_number[i], line_base[i],
               line_index[i]);
      index = param_first[slot] + (line_index[i] < 0 ? 0 : line_index[i]);
      if (param_seen[index])
        $fatal(1, "%s:%0d: %s given twice", params_path, line_number[i], line_base[i]);
      param_seen[index] = 1;
      param_value[index] = line_value[i];
    end

    // An optional group counts as absent only when none of its names is given.
    for (slot = 0; slot < param_count; slot++)
      if (param_group[slot] != NEEDED)
        group_absent[param_group[slot]] = 1'b1;
    for (slot = 0; slot < param_count; slot++)
      if (param_group[slot] != NEEDED && param_seen[param_first[slot]])
        group_absent[param_group[slot]] = 1'b0;

    for (slot = 0; slot < param_count; slot++)
      for (int i = 0; i < param_size[slot]; i++)
        if (!param_seen[param_first[slot] + i] && !group_absent[param_group[slot]]) begin
          if (param_size[slot] == 1)
            $fatal(1, "%s: %s missing", params_path, param_name[slot]);
          $fatal(1, "%s: %s[%0d] missing", params_path, param_name[slot], i);
        end

    // typed copies
    vdd = get("vdd");
    vrefp = get("vrefp");
    vrefn = get("vrefn");
    vcm = get("vcm");
    foreach (cdac_offset[dac, side]) begin
      for (int group = 0; group < CDAC_GROUPS; group++)
        cdac_weight[dac][side][group] = get({cdac_prefix(dac, side), cdac_group_name(group)});
      cdac_offset[dac][side] = get({cdac_prefix(dac, side), "offset"});
    end

    core_points = points;
    core_vin = new[points];
    core_rail = new[8 * points];
    first = first_of("core_vin");
    for (int i = 0; i < points; i++) begin
      core_vin[i] = param_value[first + i];
      if (i > 0 && core_vin[i] <= core_vin[i - 1])
        $fatal(1, "%s: core_vin is not increasing at element %0d", params_path, i);
    end
    for (int speed = FAST; speed <= SLOW; speed++) begin
      if (group_absent[OPTIONAL_FAST + speed])
        continue;
      for (int rail = RAP; rail <= RBN; rail++) begin
        first = first_of({"core_", speed_name(speed), "_", rail_name(rail)});
        for (int i = 0; i < points; i++)
          core_rail[(4 * speed + rail) * points + i] = param_value[first + i];
      end
      hold_memory[speed] = get({"hold_", speed_name(speed), "_memory"});
      if (hold_memory[speed] < 0.0 || hold_memory[speed] >= 1.0)
        $fatal(1, "%s: hold_%s_memory must lie in [0, 1)", params_path, speed_name(speed));
    end

    foreach (fdac_offset[side]) begin
      for (int group = 0; group < FDAC_GROUPS; group++)
        fdac_weight[side][group] = get({"fdac_", side_name(side), "_", fdac_group_name(group)});
      fdac_offset[side] = get({"fdac_", side_name(side), "_offset"});
    end

    cmp_coarse_offset = get("cmp_coarse_offset");
    cmp_fine_offset = get("cmp_fine_offset");
    for (int speed = FAST; speed <= SLOW; speed++)
      if (!group_absent[OPTIONAL_FAST_NOISE + speed]) begin
        noise_hold[speed] = get({"noise_", speed_name(speed), "_hold"});
        if (noise_hold[speed] < 0.0)
          $fatal(1, "%s: a noise figure is negative", params_path);
      end
    if (group_absent[OPTIONAL_NOISE])
      return;
    noise_cmp_coarse = get("noise_cmp_coarse");
    noise_cmp_fine = get("noise_cmp_fine");
    noise_sample = get("noise_sample");
    noise_fdac = get("noise_fdac");
    if (noise_cmp_coarse < 0.0 || noise_cmp_fine < 0.0 || noise_sample < 0.0 || noise_fdac < 0.0)
      $fatal(1, "%s: a noise figure is negative", params_path);
  endtask

  // noise

  function automatic bit noise_on();
    if (NOISE !== 1'b1)
      return 1'b0;
    if (group_absent[OPTIONAL_NOISE])
      $fatal(1, "%s: noise is on but the file has no noise figures", params_path);
    return 1'b1;
  endfunction

  int noise_seed;
  bit seeded = 1'b0;

  always @(SEED)
    seeded = 1'b0;

  // Callers test NOISE first, because a function call costs vvp more than the arithmetic here.
  function real gauss();
    if (!seeded) begin
      noise_seed = SEED;
      seeded = 1'b1;
    end
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // state between events

  real        plate_sum [4];
  real        top_base [4];
  real        held [4];
  bit         held_known = 1'b1;
  realtime    track_start = -1.0;
  logic       release_zero;
  logic [5:0] release_code;
  bit         release_known;
  real        release_difference;
  real        reset_noise;

  // coarse DACs

  // The four top plates are indexed 2 * dac + side. Their binary groups are summed once at load
  // for every pattern of five controls.
  real h_sum [128];
  real l_sum [128];
  real u6_weight [4];
  real t_weight [4];
  real aux_weight [4];
  real sampled_weight [4];

  function automatic void sum_cdac_groups();
    for (int plate = 0; plate < 4; plate++) begin
      sampled_weight[plate] = 0.0;
      for (int group = 0; group < GROUP_AUX; group++)
        sampled_weight[plate] += cdac_weight[plate / 2][plate % 2][group];
      u6_weight[plate] = cdac_weight[plate / 2][plate % 2][GROUP_U6];
      t_weight[plate] = cdac_weight[plate / 2][plate % 2][GROUP_T];
      aux_weight[plate] = cdac_weight[plate / 2][plate % 2][GROUP_AUX];
      for (int pattern = 0; pattern < 32; pattern++) begin
        h_sum[32 * plate + pattern] = 0.0;
        l_sum[32 * plate + pattern] = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
          if (pattern[bit_index]) begin
            h_sum[32 * plate + pattern] += cdac_weight[plate / 2][plate % 2][bit_index];
            l_sum[32 * plate + pattern] += cdac_weight[plate / 2][plate % 2][5 + bit_index];
          end
      end
    end
  endfunction

  // Weight times bottom-plate voltage, summed over the groups of both top plates of one DAC,
  // into plate_sum. While TRK is high every group but aux follows its input pin. Otherwise the h
  // groups start on VREFP and the l groups on VREFN, u6 starts on VREFP on P and on VREFN on N,
  // t and the idle aux sit on VREFN on P and on VREFP on N, and a set control moves a group to
  // the other reference, as ltadc_cdac decodes UP, DN and AUX.
  function void sum_plates(int dac);
    int         plate_p, plate_n;
    logic       aux_moved;
    logic [4:0] dn_low, up_low;
    plate_p = 2 * dac + SIDE_P;
    plate_n = 2 * dac + SIDE_N;
    aux_moved = dac == DAC_B && AUX;
    plate_sum[plate_p] = aux_weight[plate_p] * (aux_moved ? vrefp : vrefn);
    plate_sum[plate_n] = aux_weight[plate_n] * (aux_moved ? vrefn : vrefp);
    if (TRK) begin
      plate_sum[plate_p] += sampled_weight[plate_p] * VINP;
      plate_sum[plate_n] += sampled_weight[plate_n] * VINN;
    end else begin
      dn_low = ~DN[5:1];
      up_low = ~UP;
      plate_sum[plate_p] += sampled_weight[plate_p] * vrefn + (vrefp - vrefn) *
        (h_sum[32 * plate_p + dn_low] + l_sum[32 * plate_p + UP] + (DN[6] ? 0.0 : u6_weight[plate_p]));
      plate_sum[plate_n] += sampled_weight[plate_n] * vrefn + (vrefp - vrefn) *
        (h_sum[32 * plate_n + up_low] + l_sum[32 * plate_n + DN[5:1]] + (DN[6] ? u6_weight[plate_n] : 0.0) +
         t_weight[plate_n]);
    end
  endfunction

  // amplifier input, V(INxP) - V(INxN), with the top plates on VCM while RST is high
  function real residue(int dac);
    if (RST)
      return 0.0;
    sum_plates(dac);
    return top_base[2 * dac + SIDE_N] + plate_sum[2 * dac + SIDE_N] -
           top_base[2 * dac + SIDE_P] - plate_sum[2 * dac + SIDE_P];
  endfunction

  // top plates released
  always @(negedge RST)
    if (RST === 1'b0) begin
      real kt_c;
      for (int dac = DAC_A; dac <= DAC_B; dac++) begin
        kt_c = noise_on() ? noise_sample * gauss() : 0.0;
        sum_plates(dac);
        top_base[2 * dac + SIDE_P] = vcm + cdac_offset[dac][SIDE_P] - kt_c / 2 - plate_sum[2 * dac + SIDE_P];
        top_base[2 * dac + SIDE_N] = vcm + cdac_offset[dac][SIDE_N] + kt_c / 2 - plate_sum[2 * dac + SIDE_N];
      end
    end

  // coarse comparator on A; B carries only its dummy, whose load is inside B's weights

  always @(posedge CKC)
    if (CKC === 1'b1) begin
      real vin;
      if (^{RST, TRK, UP, DN, AUX} === 1'bx)
        CMPC <= #(DECISION_DELAY_NS) 1'bx;
      else begin
        vin = residue(DAC_A) + cmp_coarse_offset;
        if (noise_on())
          vin += noise_cmp_coarse * gauss();
        CMPC <= #(DECISION_DELAY_NS) vin > 0.0;
      end
    end

  // amplifiers, hold and rails

  // A uniform grid is indexed directly, any other one searched.
  bit  core_uniform;
  real core_step;

  always @(posedge TRKH)
    if (TRKH === 1'b1)
      track_start = $realtime;

  always @(negedge TRKH)
    if (TRKH === 1'b0) begin
      int  speed, low, high, middle, base;
      real vin [2];
      real position, target, keep, window, hold_noise;

      speed = SPD ? FAST : SLOW;
      if (group_absent[OPTIONAL_FAST + speed])
        $fatal(1, "%s: the %s tables are not in the file", params_path, speed_name(speed));
      held_known = ^{SPD, RST, TRK, UP, DN, AUX} !== 1'bx;
      window = speed == FAST ? HOLD_WINDOW_FAST_NS : HOLD_WINDOW_SLOW_NS;
      keep = track_start < 0.0 ? hold_memory[speed]
                               : hold_memory[speed] ** (($realtime - track_start) / window);
      vin[DAC_A] = residue(DAC_A);
      vin[DAC_B] = residue(DAC_B);

      // table of each rail, flat beyond its ends
      for (int rail = RAP; rail <= RBN; rail++) begin
        base = (4 * speed + rail) * core_points;
        position = vin[rail / 2];
        if (position <= core_vin[0])
          target = core_rail[base];
        else if (position >= core_vin[core_points - 1])
          target = core_rail[base + core_points - 1];
        else begin
          if (core_uniform) begin
            low = int'($floor((position - core_vin[0]) / core_step));
            if (low > core_points - 2)
              low = core_points - 2;
            high = low + 1;
          end else begin
            low = 0;
            high = core_points - 1;
            while (high - low > 1) begin
              middle = (low + high) / 2;
              if (core_vin[middle] <= position)
                low = middle;
              else
                high = middle;
            end
          end
          target = core_rail[base + low] + (core_rail[base + high] - core_rail[base + low]) *
                   (position - core_vin[low]) / (core_vin[high] - core_vin[low]);
        end
        held[rail] = target + keep * (held[rail] - target);
      end

      if (noise_on() && group_absent[OPTIONAL_FAST_NOISE + speed])
        $fatal(1, "%s: noise is on but the file has no %s hold noise", params_path, speed_name(speed));
      if (noise_on())
        for (int rail = RAP; rail <= RBP; rail += 2) begin
          hold_noise = noise_hold[speed] * gauss();
          held[rail] += hold_noise / 2;
          held[rail + 1] -= hold_noise / 2;
        end
      release_known = 1'b0;
    end

  // fine DAC

  // FP minus FN from the plate voltages, as ltadc_fdac switches them. On the zero, group 32 sits
  // on RAP and every other group on RAN. In the search, 32 and 8 move from +Ra to +Rb as their
  // bit is set, 16, 4, 2 and 1 move from -Rb to -Ra, and x stays on -Rb. +Ra is RAP on the P
  // plates and RAN on the N plates.
  function real fdac_difference(logic zero, logic [5:0] code);
    real sum [2];
    real plus_a, minus_a, plus_b, minus_b;
    int  first;
    for (int side = SIDE_P; side <= SIDE_N; side++) begin
      first = FDAC_GROUPS * side;
      if (zero)
        sum[side] = fdac_flat[first] * held[RAP] + (fdac_total[side] - fdac_flat[first]) * held[RAN];
      else begin
        plus_a = held[side == SIDE_P ? RAP : RAN];
        minus_a = held[side == SIDE_P ? RAN : RAP];
        plus_b = held[side == SIDE_P ? RBP : RBN];
        minus_b = held[side == SIDE_P ? RBN : RBP];
        sum[side] = fdac_flat[first] * (code[5] ? plus_b : plus_a) +
                    fdac_flat[first + 1] * (code[4] ? minus_a : minus_b) +
                    fdac_flat[first + 2] * (code[3] ? plus_b : plus_a) +
                    fdac_flat[first + 3] * (code[2] ? minus_a : minus_b) +
                    fdac_flat[first + 4] * (code[1] ? minus_a : minus_b) +
                    fdac_flat[first + 5] * (code[0] ? minus_a : minus_b) +
                    fdac_flat[first + 6] * minus_b;
      end
    end
    return sum[SIDE_P] - sum[SIDE_N];
  endfunction

  // The rails are taken to sit on their held values already when FP/FN are released, half a
  // cycle before the hold switches open, so the release keeps the switch state and the plate
  // voltages it stands for are summed at the first decision.
  always @(negedge FRST)
    if (FRST === 1'b0) begin
      release_zero = FZ;
      release_code = F;
      release_known = 1'b0;
      reset_noise = noise_on() ? noise_fdac * gauss() : 0.0;
    end

  // FP minus FN in the search is linear in the code bits, so once the rails are held it is kept
  // as a base and one step for each bit.
  real fine_base;
  real fine_step [6];

  function void prepare_search();
    real weight_p, weight_n, clear, set;
    fine_base = fdac_offset[SIDE_P] - fdac_offset[SIDE_N] + reset_noise - release_difference +
                fdac_flat[GROUP_X] * held[RBN] - fdac_flat[FDAC_GROUPS + GROUP_X] * held[RBP];
    for (int group = 0; group < GROUP_X; group++) begin
      weight_p = fdac_flat[group];
      weight_n = fdac_flat[FDAC_GROUPS + group];
      if (group == 0 || group == 2) begin
        clear = weight_p * held[RAP] - weight_n * held[RAN];
        set = weight_p * held[RBP] - weight_n * held[RBN];
      end else begin
        clear = weight_p * held[RBN] - weight_n * held[RBP];
        set = weight_p * held[RAN] - weight_n * held[RAP];
      end
      fine_base += clear;
      fine_step[5 - group] = set - clear;
    end
  endfunction

  // fine comparator

  always @(posedge CKF)
    if (CKF === 1'b1) begin
      real vin;
      if (^{FRST, FZ, F, release_zero, release_code} === 1'bx || !held_known)
        CMPF <= #(DECISION_DELAY_NS) 1'bx;
      else begin
        vin = cmp_fine_offset;
        if (!FRST) begin
          if (!release_known) begin
            release_difference = fdac_difference(release_zero, release_code);
            prepare_search();
            release_known = 1'b1;
          end
          if (FZ)
            vin += fdac_offset[SIDE_P] - fdac_offset[SIDE_N] + reset_noise +
                   fdac_difference(1'b1, F) - release_difference;
          else
            vin += fine_base + (F[0] ? fine_step[0] : 0.0) + (F[1] ? fine_step[1] : 0.0) +
                   (F[2] ? fine_step[2] : 0.0) + (F[3] ? fine_step[3] : 0.0) +
                   (F[4] ? fine_step[4] : 0.0) + (F[5] ? fine_step[5] : 0.0);
        end
        if (noise_on())
          vin += noise_cmp_fine * gauss();
        CMPF <= #(DECISION_DELAY_NS) vin > 0.0;
      end
    end

  // start-up

  initial begin
    real deviation;
    load_params();
    sum_cdac_groups();
    for (int side = SIDE_P; side <= SIDE_N; side++) begin
      fdac_total[side] = 0.0;
      for (int group = 0; group < FDAC_GROUPS; group++) begin
        fdac_flat[FDAC_GROUPS * side + group] = fdac_weight[side][group];
        fdac_total[side] += fdac_weight[side][group];
      end
    end

    core_step = (core_vin[core_points - 1] - core_vin[0]) / (core_points - 1);
    core_uniform = 1'b1;
    for (int i = 0; i < core_points; i++) begin
      deviation = core_vin[i] - core_vin[0] - i * core_step;
      if (deviation > 1e-6 * core_step || deviation < -1e-6 * core_step)
        core_uniform = 1'b0;
    end

    foreach (top_base[plate])
      top_base[plate] = vcm;
    for (int rail = RAP; rail <= RBN; rail++)
      held[rail] = core_rail[(4 * FAST + rail) * core_points + core_points / 2];
    reset_noise = 0.0;
    release_zero = 1'b1;
    release_code = '0;
    release_known = 1'b0;
  end

endmodule
