// ALFIT real-number model: the four-OTA biquad, its trim and the output buffer.
// The core's node equations are integrated by RK4 at a fixed step, with in held
// over each step, and out follows vo through the buffer's gain, offset and pole.
// OTA2 to OTA4 deliver their currents through a lag each, and vcm carries a
// high-passed share of vo, as the core-node bench measures them in the core.
// Every value comes from a parameter file that is read once at time 0
// (+alfit_params=PATH, default alfit.params).

`timescale 1ns/1ps
`default_nettype none

module alfit #(
  parameter real step_ns = 1.0,
  parameter int c1_units = 16,
  parameter int c2_units = 4
) (
  input  real  vdd,
  input  real  vss,
  input  real  in,
  output real  out,
  output real  vcm,
  input  logic trim0,
  input  logic trim1,
  input  logic trim2,
  input  logic trim3,
  input  logic trim4
);

  // A testbench draws a die by assigning these hierarchically. They multiply
  // every OTA g and node conductance, and every capacitance, from the next step.
  real g_scale = 1.0;
  real c_scale = 1.0;

  // parameter file
  localparam int key_count = 20;
  localparam int vdd_key = 0, c_unit_key = 1, c_v1_extra_key = 2, c_v2_extra_key = 3, c_vo_key = 4,
                 g_v1_key = 5, g_v2_key = 6, g_vo_extra_key = 7, code_nominal_key = 8,
                 buffer_gain_key = 9, buffer_offset_key = 10, buffer_pole_hz_key = 11,
                 ota_scale2_key = 12, ota_scale3_key = 13, ota_scale4_key = 14,
                 ota_lag2_key = 15, ota_lag3_key = 16, ota_lag4_key = 17,
                 vcm_share_key = 18, vcm_pole_hz_key = 19;

  string parameter_path = "alfit.params";
  string key_names [key_count];
  real   key_values [key_count];
  int    key_lines [key_count];
  int    ota_lines [32];

  real supply_nominal, c_unit, c_v1_extra, c_v2_extra, c_vo, g_v1, g_v2, g_vo_extra;
  real buffer_gain, buffer_offset, buffer_pole_hz;
  real scale2, scale3, scale4, lag2, lag3, lag4, vcm_share, vcm_pole_hz, vcm_tau;
  int  code_nominal;
  real g_table [32];
  real a2_table [32];
  real a3_table [32];
  real vcm_table [32];

  // range of f(x) before its turning points, and its largest slope there
  real x_low [32];
  real x_high [32];
  real slope_max;

  // largest rate of the node equations at unit scales, for the step check
  real rate_max;
  localparam real rk4_limit = 2.0;

  real step_s;
  real buffer_decay, buffer_tau;

  // state
  real v1, v2, vo, buffer_state, buffer_input;
  real i2, i3, i4, drift;
  bit  started = 0;
  bit  trim_warned = 0, supply_warned = 0, mismatch_warned = 0;

  // values of the current step
  logic [4:0] trim_word;
  int  code;
  int  taken_code = -1;
  real taken_g_scale, taken_c_scale, taken_vss;
  real gm, a2, a3, low, high, level;
  bit  linear;
  real cap1, cap2, cap_o, cond1, cond2, cond_o;

  function real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function bit is_space(byte character);
    // space, tab, carriage return, line feed
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  function bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // decimal number with an optional sign, fraction and exponent
  function bit is_number(string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function bit is_code(string text);
    if (text.len() == 0 || text.len() > 2) return 0;
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) return 0;
    return 1;
  endfunction

  function int to_code(string text);
    int value;
    value = 0;
    for (int position = 0; position < text.len(); position++) value = 10*value + int'(text[position]) - 48;
    return value;
  endfunction

  function real to_real(string text);
    real value;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // one line of the file, split into words up to a comment
  string words [8];
  real   numbers [8];
  int    count;

  task split_line(input string line, input int line_number);
    int position, start;
    count = 0;
    position = 0;
    while (position < line.len() && line[position] != "#") begin
      if (is_space(line[position])) begin
        position++;
      end else begin
        start = position;
        while (position < line.len() && !is_space(line[position]) && line[position] != "#") position++;
        if (count == 8) $fatal(1, "alfit: %s line %0d: too many fields", parameter_path, line_number);
        words[count] = line.substr(start, position - 1);
        count++;
      end
    end
  endtask

  task take_line(input int line_number);
    int found, code_read;
    for (int word = 1; word < count; word++) begin
      if (!is_number(words[word]))
        $fatal(1, "alfit: %s line %0d: '%s' is not a number", parameter_path, line_number, words[word]);
      numbers[word] = to_real(words[word]);
    end

    // ota CODE G A2 A3 VCM
    if (words[0] == "ota") begin
      if (count != 6)
        $fatal(1, "alfit: %s line %0d: an ota row needs CODE G A2 A3 VCM", parameter_path, line_number);
      if (!is_code(words[1]) || to_code(words[1]) > 31)
        $fatal(1, "alfit: %s line %0d: code %s is not 0 to 31", parameter_path, line_number, words[1]);
      code_read = to_code(words[1]);
      if (ota_lines[code_read] != 0)
        $fatal(1, "alfit: %s line %0d: code %0d is repeated (first on line %0d)", parameter_path,
               line_number, code_read, ota_lines[code_read]);
      ota_lines[code_read] = line_number;
      g_table[code_read] = numbers[2];
      a2_table[code_read] = numbers[3];
      a3_table[code_read] = numbers[4];
      vcm_table[code_read] = numbers[5];
    end else begin
      found = -1;
      for (int key = 0; key < key_count; key++)
        if (words[0] == key_names[key]) found = key;
      if (found < 0)
        $fatal(1, "alfit: %s line %0d: unknown key %s", parameter_path, line_number, words[0]);
      if (count != 2)
        $fatal(1, "alfit: %s line %0d: %s needs exactly one value", parameter_path, line_number, words[0]);
      if (key_lines[found] != 0)
        $fatal(1, "alfit: %s line %0d: key %s is repeated (first on line %0d)", parameter_path,
               line_number, words[0], key_lines[found]);
      if (found == code_nominal_key && !is_code(words[1]))
        $fatal(1, "alfit: %s line %0d: code_nominal %s is not 0 to 31", parameter_path, line_number,
               words[1]);
      key_lines[found] = line_number;
      key_values[found] = numbers[1];
    end
  endtask

  task read_parameters();
    int    file, line_number;
    bit    at_end;
    reg [8*4096-1:0] text;

    key_names[vdd_key] = "vdd";
    key_names[c_unit_key] = "c_unit";
    key_names[c_v1_extra_key] = "c_v1_extra";
    key_names[c_v2_extra_key] = "c_v2_extra";
    key_names[c_vo_key] = "c_vo";
    key_names[g_v1_key] = "g_v1";
    key_names[g_v2_key] = "g_v2";
    key_names[g_vo_extra_key] = "g_vo_extra";
    key_names[code_nominal_key] = "code_nominal";
    key_names[buffer_gain_key] = "buffer_gain";
    key_names[buffer_offset_key] = "buffer_offset";
    key_names[buffer_pole_hz_key] = "buffer_pole_hz";
    key_names[ota_scale2_key] = "ota_scale2";
    key_names[ota_scale3_key] = "ota_scale3";
    key_names[ota_scale4_key] = "ota_scale4";
    key_names[ota_lag2_key] = "ota_lag2";
    key_names[ota_lag3_key] = "ota_lag3";
    key_names[ota_lag4_key] = "ota_lag4";
    key_names[vcm_share_key] = "vcm_share";
    key_names[vcm_pole_hz_key] = "vcm_pole_hz";
    for (int key = 0; key < key_count; key++) key_lines[key] = 0;
    for (int row = 0; row < 32; row++) ota_lines[row] = 0;

    void'($value$plusargs("alfit_params=%s", parameter_path));
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "alfit: cannot open the parameter file %s", parameter_path);

    line_number = 0;
    at_end = 0;
    // read into a vector, as older Icarus takes no string in $fgets
    while (!at_end) begin
      text = 0;
      if ($fgets(text, file) == 0) begin
        at_end = 1;
      end else begin
        line_number++;
        split_line(string'(text), line_number);
        if (count > 0) take_line(line_number);
      end
    end
    $fclose(file);

    // completeness
    for (int key = 0; key < key_count; key++)
      if (key_lines[key] == 0) $fatal(1, "alfit: %s: key %s is missing", parameter_path, key_names[key]);
    for (int row = 0; row < 32; row++)
      if (ota_lines[row] == 0) $fatal(1, "alfit: %s: the ota row of code %0d is missing", parameter_path, row);

    supply_nominal = key_values[vdd_key];
    c_unit = key_values[c_unit_key];
    c_v1_extra = key_values[c_v1_extra_key];
    c_v2_extra = key_values[c_v2_extra_key];
    c_vo = key_values[c_vo_key];
    g_v1 = key_values[g_v1_key];
    g_v2 = key_values[g_v2_key];
    g_vo_extra = key_values[g_vo_extra_key];
    code_nominal = int'(key_values[code_nominal_key]);
    buffer_gain = key_values[buffer_gain_key];
    buffer_offset = key_values[buffer_offset_key];
    buffer_pole_hz = key_values[buffer_pole_hz_key];
    scale2 = key_values[ota_scale2_key];
    scale3 = key_values[ota_scale3_key];
    scale4 = key_values[ota_scale4_key];
    lag2 = key_values[ota_lag2_key];
    lag3 = key_values[ota_lag3_key];
    lag4 = key_values[ota_lag4_key];
    vcm_share = key_values[vcm_share_key];
    vcm_pole_hz = key_values[vcm_pole_hz_key];

    // values that make no sense
    if (code_nominal > 31)
      $fatal(1, "alfit: %s line %0d: code_nominal %0d is not 0 to 31", parameter_path, key_lines[code_nominal_key], code_nominal);
    if (supply_nominal <= 0.0) $fatal(1, "alfit: %s line %0d: vdd must be positive", parameter_path, key_lines[vdd_key]);
    if (c_unit <= 0.0) $fatal(1, "alfit: %s line %0d: c_unit must be positive", parameter_path, key_lines[c_unit_key]);
    if (c_v1_extra < 0.0)
      $fatal(1, "alfit: %s line %0d: c_v1_extra is a negative capacitance", parameter_path, key_lines[c_v1_extra_key]);
    if (c_v2_extra < 0.0)
      $fatal(1, "alfit: %s line %0d: c_v2_extra is a negative capacitance", parameter_path, key_lines[c_v2_extra_key]);
    if (c_vo < 0.0) $fatal(1, "alfit: %s line %0d: c_vo is a negative capacitance", parameter_path, key_lines[c_vo_key]);
    if (buffer_gain <= 0.0)
      $fatal(1, "alfit: %s line %0d: buffer_gain must be positive", parameter_path, key_lines[buffer_gain_key]);
    if (scale2 <= 0.0 || scale3 <= 0.0 || scale4 <= 0.0)
      $fatal(1, "alfit: %s: ota_scale2 to ota_scale4 must be positive", parameter_path);
    if (lag2 < 0.0 || lag3 < 0.0 || lag4 < 0.0)
      $fatal(1, "alfit: %s: ota_lag2 to ota_lag4 must not be negative", parameter_path);
    if (vcm_share < 0.0 || vcm_share >= 1.0)
      $fatal(1, "alfit: %s line %0d: vcm_share must be 0 or more and below 1", parameter_path, key_lines[vcm_share_key]);
    if (vcm_pole_hz < 0.0)
      $fatal(1, "alfit: %s line %0d: vcm_pole_hz must not be negative", parameter_path, key_lines[vcm_pole_hz_key]);
    if (buffer_pole_hz < 0.0)
      $fatal(1, "alfit: %s line %0d: buffer_pole_hz must not be negative", parameter_path, key_lines[buffer_pole_hz_key]);
    for (int row = 0; row < 32; row++) begin
      if (g_table[row] <= 0.0)
        $fatal(1, "alfit: %s line %0d: g of code %0d must be positive", parameter_path, ota_lines[row], row);
      if (vcm_table[row] <= 0.0 || vcm_table[row] >= supply_nominal)
        $fatal(1, "alfit: %s line %0d: vcm of code %0d is outside the supply", parameter_path, ota_lines[row], row);
    end
  endtask

  // OTA transfer f(x) = x + a2 x^2 + a3 x^3
  // The cubic is a fit about zero. Past its turning points, and past the supply,
  // it is held at its end value, so the OTA saturates rather than folding back.
  task find_turning_points();
    real disc, root, candidate, slope;
    slope_max = 0.0;
    for (int row = 0; row < 32; row++) begin
      x_low[row] = -supply_nominal;
      x_high[row] = supply_nominal;
      if (a3_table[row] != 0.0) begin
        disc = 4.0*a2_table[row]*a2_table[row] - 12.0*a3_table[row];
        if (disc >= 0.0) begin
          for (int sign = -1; sign <= 1; sign += 2) begin
            root = (-2.0*a2_table[row] + sign*$sqrt(disc))/(6.0*a3_table[row]);
            if (root < 0.0 && root > x_low[row]) x_low[row] = root;
            if (root > 0.0 && root < x_high[row]) x_high[row] = root;
          end
        end
      end else if (a2_table[row] != 0.0) begin
        root = -1.0/(2.0*a2_table[row]);
        if (root < 0.0 && root > x_low[row]) x_low[row] = root;
        if (root > 0.0 && root < x_high[row]) x_high[row] = root;
      end

      // the slope is a parabola, so its largest value is at an end or its vertex
      a2 = a2_table[row];
      a3 = a3_table[row];
      low = x_low[row];
      high = x_high[row];
      for (int point = 0; point < 3; point++) begin
        candidate = point == 0 ? low : (point == 1 ? high : (a3 != 0.0 ? -a2/(3.0*a3) : 0.0));
        slope = 1.0 + 2.0*a2*candidate + 3.0*a3*candidate*candidate;
        if (candidate >= low && candidate <= high && slope > slope_max) slope_max = slope;
      end
    end
  endtask

  // Largest rate of the node equations, as the largest row sum of their Jacobian.
  // RK4 is stable for every eigenvalue within 2.6 of the origin in the left
  // half-plane, so a step times this rate must stay under rk4_limit.
  task check_step();
    real g_max, scale, c1, c2, follower;
    g_max = 0.0;
    for (int row = 0; row < 32; row++) if (g_table[row] > g_max) g_max = g_table[row];
    scale = g_max/g_table[code_nominal];
    c1 = c1_units*c_unit + c_v1_extra;
    c2 = c2_units*c_unit + c_v2_extra;
    follower = g_max + g_vo_extra*scale;
    if (follower <= 0.0)
      $fatal(1, "alfit: %s: g_vo_extra %g S cancels OTA1 at vo", parameter_path, g_vo_extra);
    if (c_vo > 0.0)
      rate_max = (3.0*g_max*slope_max + absolute(g_vo_extra)*scale)/c_vo;
    else
      rate_max = (2.0*g_max*slope_max*g_max*slope_max/follower + absolute(g_v1)*scale)/c1;
    if ((g_max*slope_max + absolute(g_v1)*scale)/c1 > rate_max) rate_max = (g_max*slope_max + absolute(g_v1)*scale)/c1;
    if ((g_max*slope_max + absolute(g_v2)*scale)/c2 > rate_max) rate_max = (g_max*slope_max + absolute(g_v2)*scale)/c2;
    if (lag2 > 0.0 && 1.0/lag2 > rate_max) rate_max = 1.0/lag2;
    if (lag3 > 0.0 && 1.0/lag3 > rate_max) rate_max = 1.0/lag3;
    if (lag4 > 0.0 && 1.0/lag4 > rate_max) rate_max = 1.0/lag4;
    if (rate_max*step_s > rk4_limit)
      $fatal(1, "alfit: %s: a step of %g ns is unstable for c_vo %g F and g %g S (largest stable step %g ns)",
             parameter_path, step_ns, c_vo, g_max, 1e9*rk4_limit/rate_max);
  endtask

  initial begin
    step_s = step_ns*1e-9;
    read_parameters();
    find_turning_points();
    check_step();
    if (vcm_pole_hz > 0.0) vcm_tau = 1.0/(2.0*3.141592653589793*vcm_pole_hz);
    if (buffer_pole_hz > 0.0) begin
      buffer_tau = 1.0/(2.0*3.141592653589793*buffer_pole_hz);
      buffer_decay = $exp(-step_s/buffer_tau);
    end
    out = 0.0;
    vcm = 0.0;
  end

  // values of a code at the present scales
  task take_code();
    if (rate_max*step_s*g_scale/c_scale > rk4_limit)
      $fatal(1, "alfit: g_scale %g over c_scale %g makes the %g ns step unstable", g_scale, c_scale, step_ns);
    gm = g_scale*g_table[code];
    a2 = a2_table[code];
    a3 = a3_table[code];
    linear = a2 == 0.0 && a3 == 0.0;
    low = x_low[code];
    high = x_high[code];
    level = vss + vcm_table[code];
    cond1 = g_v1*gm/g_table[code_nominal];
    cond2 = g_v2*gm/g_table[code_nominal];
    cond_o = g_vo_extra*gm/g_table[code_nominal];
    cap1 = c_scale*(c1_units*c_unit + c_v1_extra);
    cap2 = c_scale*(c2_units*c_unit + c_v2_extra);
    cap_o = c_scale*c_vo;
    taken_code = code;
    taken_g_scale = g_scale;
    taken_c_scale = c_scale;
    taken_vss = vss;
  endtask

  // One RK4 stage: node voltages and OTA currents in, rates out. The OTA
  // transfer is written out inline, because function calls are slow in Icarus.
  real stage_v1, stage_v2, stage_vo, stage_i2, stage_i3, stage_i4, stage_drift, stage_in;
  real rate1, rate2, rate_o, rate_i2, rate_i3, rate_i4, rate_drift;

  task node_rates();
    real x, swing, shape_o, shape_3, shape_4, target2, target3, target4, current2, current3, current4;
    real current, slope, change;
    bit  solved;

    x = stage_v1 - stage_v2;
    if (x < low) x = low; else if (x > high) x = high;
    shape_3 = x + x*x*(a2 + a3*x);
    target3 = scale3*gm*shape_3;
    current3 = lag3 > 0.0 ? stage_i3 : target3;

    // With no capacitance at vo, OTA1 and OTA3 balance there. OTA1 sees vcm,
    // which moves by vcm_share of vo, against vo. A linear OTA gives vo at
    // once, and the cubic takes Newton steps from the last value.
    if (cap_o == 0.0) begin
      solved = 0;
      if (linear) begin
        change = (gm*stage_drift + current3)/(gm*(1.0 - vcm_share) + cond_o);
        x = stage_drift - (1.0 - vcm_share)*change;
        if (x >= low && x <= high) begin
          stage_vo = level + change;
          solved = 1;
        end
      end
      for (int iteration = 0; iteration < 8 && !solved; iteration++) begin
        x = stage_drift - (1.0 - vcm_share)*(stage_vo - level);
        if (x < low) begin
          x = low;
          slope = 0.0;
        end else if (x > high) begin
          x = high;
          slope = 0.0;
        end else begin
          slope = 1.0 + x*(2.0*a2 + 3.0*a3*x);
        end
        current = gm*(x + x*x*(a2 + a3*x)) + current3 - cond_o*(stage_vo - level);
        slope = -gm*slope*(1.0 - vcm_share) - cond_o;
        if (slope > -1e-3*gm) slope = -1e-3*gm;
        change = current/slope;
        stage_vo = stage_vo - change;
        solved = change < 1e-12 && change > -1e-12;
      end
    end

    // vcm's swing, and OTA1 and OTA2 with vcm against vo
    swing = stage_drift + vcm_share*(stage_vo - level);
    x = level + swing - stage_vo;
    if (x < low) x = low; else if (x > high) x = high;
    shape_o = x + x*x*(a2 + a3*x);
    x = stage_in - stage_v1;
    if (x < low) x = low; else if (x > high) x = high;
    shape_4 = x + x*x*(a2 + a3*x);

    target2 = scale2*gm*shape_o;
    target4 = scale4*gm*shape_4;
    current2 = lag2 > 0.0 ? stage_i2 : target2;
    current4 = lag4 > 0.0 ? stage_i4 : target4;
    rate_i2 = lag2 > 0.0 ? (target2 - stage_i2)/lag2 : 0.0;
    rate_i3 = lag3 > 0.0 ? (target3 - stage_i3)/lag3 : 0.0;
    rate_i4 = lag4 > 0.0 ? (target4 - stage_i4)/lag4 : 0.0;
    rate_drift = vcm_pole_hz > 0.0 ? -swing/vcm_tau : 0.0;

    rate1 = (current2 - cond1*(stage_v1 - level))/cap1;
    rate2 = (current4 - cond2*(stage_v2 - level))/cap2;
    rate_o = cap_o > 0.0 ? (gm*shape_o + current3 - cond_o*(stage_vo - level))/cap_o : 0.0;
  endtask

  // RK4 over v1, v2, vo (unless it is algebraic), the three lagged currents and vcm's drift
  task stage(input real weight, input real d1, input real d2, input real d_o, input real d_i2, input real d_i3,
             input real d_i4, input real d_drift);
    stage_v1 = v1 + weight*d1;
    stage_v2 = v2 + weight*d2;
    if (cap_o > 0.0) stage_vo = vo + weight*d_o;
    stage_i2 = i2 + weight*d_i2;
    stage_i3 = i3 + weight*d_i3;
    stage_i4 = i4 + weight*d_i4;
    stage_drift = drift + weight*d_drift;
    node_rates();
  endtask

  task integrate();
    real k1_1, k1_2, k1_o, k1_i2, k1_i3, k1_i4, k1_d;
    real k2_1, k2_2, k2_o, k2_i2, k2_i3, k2_i4, k2_d;
    real k3_1, k3_2, k3_o, k3_i2, k3_i3, k3_i4, k3_d;
    real half, sixth;
    half = 0.5*step_s;
    sixth = step_s/6.0;
    stage_in = in;
    stage_vo = vo;

    stage(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    k1_1 = rate1; k1_2 = rate2; k1_o = rate_o; k1_i2 = rate_i2; k1_i3 = rate_i3; k1_i4 = rate_i4; k1_d = rate_drift;
    stage(half, k1_1, k1_2, k1_o, k1_i2, k1_i3, k1_i4, k1_d);
    k2_1 = rate1; k2_2 = rate2; k2_o = rate_o; k2_i2 = rate_i2; k2_i3 = rate_i3; k2_i4 = rate_i4; k2_d = rate_drift;
    stage(half, k2_1, k2_2, k2_o, k2_i2, k2_i3, k2_i4, k2_d);
    k3_1 = rate1; k3_2 = rate2; k3_o = rate_o; k3_i2 = rate_i2; k3_i3 = rate_i3; k3_i4 = rate_i4; k3_d = rate_drift;
    stage(step_s, k3_1, k3_2, k3_o, k3_i2, k3_i3, k3_i4, k3_d);

    v1 = v1 + sixth*(k1_1 + 2.0*k2_1 + 2.0*k3_1 + rate1);
    v2 = v2 + sixth*(k1_2 + 2.0*k2_2 + 2.0*k3_2 + rate2);
    i2 = i2 + sixth*(k1_i2 + 2.0*k2_i2 + 2.0*k3_i2 + rate_i2);
    i3 = i3 + sixth*(k1_i3 + 2.0*k2_i3 + 2.0*k3_i3 + rate_i3);
    i4 = i4 + sixth*(k1_i4 + 2.0*k2_i4 + 2.0*k3_i4 + rate_i4);
    drift = drift + sixth*(k1_d + 2.0*k2_d + 2.0*k3_d + rate_drift);
    if (cap_o > 0.0) begin
      vo = vo + sixth*(k1_o + 2.0*k2_o + 2.0*k3_o + rate_o);
    end else begin
      // vo at the new states
      stage(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
      vo = stage_vo;
    end
  endtask

  // Follows the buffer's target through its pole, exactly for a target that
  // moves linearly over the step. A held target would lag by half a step.
  task follow_buffer(input real target);
    real rate;
    if (buffer_pole_hz == 0.0) begin
      buffer_state = target;
    end else begin
      rate = (target - buffer_input)/step_s;
      buffer_state = target - buffer_tau*rate + buffer_decay*(buffer_state - buffer_input + buffer_tau*rate);
    end
    buffer_input = target;
  endtask

  always begin
    #(step_ns);

    trim_word = {trim4, trim3, trim2, trim1, trim0};
    if ($isunknown(trim_word)) begin
      if (!trim_warned) $warning("alfit: trim pins unknown at %.3f us, out held at vss", $realtime*1e-3);
      trim_warned = 1;
      out = vss;
      vcm = vss;
    end else begin
      if (!supply_warned && (vdd - vss < 1.62 || vdd - vss > 1.98)) begin
        $warning("alfit: supply %.3f V at %.3f us is outside 1.62 to 1.98 V", vdd - vss, $realtime*1e-3);
        supply_warned = 1;
      end
      if (!mismatch_warned && absolute(vdd - vss - supply_nominal) > 0.01) begin
        $warning("alfit: supply %.3f V, but %s was measured at %.3f V", vdd - vss, parameter_path,
                 supply_nominal);
        mismatch_warned = 1;
      end

      code = int'(trim_word);
      if (code != taken_code || g_scale != taken_g_scale || c_scale != taken_c_scale || vss != taken_vss)
        take_code();

      // The first known code only sets its operating point, because in is
      // driven from the vcm pin, which is not valid before this step.
      if (!started) begin
        v1 = level;
        v2 = level;
        vo = level;
        i2 = 0.0;
        i3 = 0.0;
        i4 = 0.0;
        drift = 0.0;
        buffer_input = vss + buffer_gain*(vo - vss) + buffer_offset;
        buffer_state = buffer_input;
        started = 1;
      end else begin
        // the OTA outputs hold every node within the supply
        integrate();
        v1 = v1 < vss ? vss : (v1 > vdd ? vdd : v1);
        v2 = v2 < vss ? vss : (v2 > vdd ? vdd : v2);
        vo = vo < vss ? vss : (vo > vdd ? vdd : vo);
      end
      follow_buffer(vss + buffer_gain*(vo - vss) + buffer_offset);
      out = buffer_state < vss ? vss : (buffer_state > vdd ? vdd : buffer_state);
      buffer_state = out;
      vcm = level + drift + vcm_share*(vo - level);
    end
  end

endmodule

`default_nettype wire
