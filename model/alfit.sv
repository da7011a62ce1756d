// ALFIT real-number model: the four-OTA biquad, its trim, both modes and the output buffer.
// The core's node equations are integrated by RK4 at a fixed step, with in held over
// each step. In bandpass out follows vo through the buffer, and in lowpass it follows
// V1, with C1 and C2 built from the lowpass unit counts. OTA2 to OTA4 deliver their
// currents through a lag each, and vcm carries a high-passed share of vo, as the
// core-node bench measures them. Every value comes from a parameter file read once at
// time 0 (+alfit_params=PATH, default alfit.params), with one set of node figures a mode.

`timescale 1ns/1ps
`default_nettype none

module alfit #(
  parameter real step_ns = 1.0,
  parameter int c1_units = 16,
  parameter int c2_units = 4,
  parameter int c1_lowpass_units = 11,
  parameter int c2_lowpass_units = 24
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
  input  logic trim4,
  input  logic lowpass
);

  // A testbench draws a die by assigning these hierarchically. They multiply
  // every OTA g and node conductance, and every capacitance, from the next step.
  real g_scale = 1.0;
  real c_scale = 1.0;

  // figures of the parameter file, one row a mode (0 bandpass, 1 lowpass)
  localparam int key_count = 18;
  localparam int code_nominal_key = 0, c_v1_extra_key = 1, c_v2_extra_key = 2, c_vo_key = 3, g_v1_key = 4,
                 g_v2_key = 5, g_vo_extra_key = 6, ota_scale2_key = 7, ota_scale3_key = 8, ota_scale4_key = 9,
                 ota_lag2_key = 10, ota_lag3_key = 11, ota_lag4_key = 12, vcm_share_key = 13,
                 vcm_pole_hz_key = 14, buffer_gain_key = 15, buffer_offset_key = 16, buffer_pole_hz_key = 17;
  string parameter_path = "alfit.params";
  string key_names [key_count] = '{"code_nominal", "c_v1_extra", "c_v2_extra", "c_vo", "g_v1", "g_v2", "g_vo_extra",
                                   "ota_scale2", "ota_scale3", "ota_scale4", "ota_lag2", "ota_lag3", "ota_lag4",
                                   "vcm_share", "vcm_pole_hz", "buffer_gain", "buffer_offset", "buffer_pole_hz"};
  real figure [2][key_count];
  real supply_nominal, c_unit;
  real g_table [32];
  real a2_table [32];
  real a3_table [32];
  real vcm_table [32];

  localparam real pi = 3.141592653589793;
  real step_s;

  // range of f(x) before its turning points, and its largest slope there
  real x_low [32];
  real x_high [32];
  real slope_max;

  // RK4 is stable for every eigenvalue within 2.6 of the origin in the left
  // half-plane, so the step times the largest rate must stay under rk4_limit.
  real rate_max;
  localparam real rk4_limit = 2.0;

  // state
  real v1, v2, vo, buffer_state, buffer_input;
  real i2, i3, i4, drift;
  bit  started = 0;
  bit  pins_warned = 0, supply_warned = 0, mismatch_warned = 0;

  // values of the present code, mode and scales
  logic [5:0] pins;
  int  code, mode;
  int  taken_code = -1, taken_mode = -1;
  real taken_g_scale, taken_c_scale, taken_vss;
  real gm, a2, a3, low, high, level;
  bit  linear;
  real cap1, cap2, cap_o, cond1, cond2, cond_o;
  real scale2, scale3, scale4, lag2, lag3, lag4, vcm_share, vcm_tau;
  real buffer_gain, buffer_offset, buffer_tau, buffer_decay;

  function real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function real capacitance(int node, int of_mode);
    if (node == 1)
      return (of_mode == 1 ? c1_lowpass_units : c1_units)*c_unit + figure[of_mode][c_v1_extra_key];
    return (of_mode == 1 ? c2_lowpass_units : c2_units)*c_unit + figure[of_mode][c_v2_extra_key];
  endfunction

  task take_code();
    real ratio;
    if (rate_max*step_s*g_scale/c_scale > rk4_limit)
      $fatal(1, "alfit: g_scale %g over c_scale %g makes the %g ns step unstable", g_scale, c_scale, step_ns);
    gm = g_scale*g_table[code];
    a2 = a2_table[code];
    a3 = a3_table[code];
    linear = a2 == 0.0 && a3 == 0.0;
    low = x_low[code];
    high = x_high[code];
    level = vss + vcm_table[code];

    // the node conductances follow the OTA current from the code they were measured at
    ratio = gm/g_table[int'(figure[mode][code_nominal_key])];
    cond1 = ratio*figure[mode][g_v1_key];
    cond2 = ratio*figure[mode][g_v2_key];
    cond_o = ratio*figure[mode][g_vo_extra_key];
    cap1 = c_scale*capacitance(1, mode);
    cap2 = c_scale*capacitance(2, mode);
    cap_o = c_scale*figure[mode][c_vo_key];
    scale2 = figure[mode][ota_scale2_key];
    scale3 = figure[mode][ota_scale3_key];
    scale4 = figure[mode][ota_scale4_key];
    lag2 = figure[mode][ota_lag2_key];
    lag3 = figure[mode][ota_lag3_key];
    lag4 = figure[mode][ota_lag4_key];
    vcm_share = figure[mode][vcm_share_key];
    vcm_tau = figure[mode][vcm_pole_hz_key] > 0.0 ? 1.0/(2.0*pi*figure[mode][vcm_pole_hz_key]) : 0.0;
    buffer_gain = figure[mode][buffer_gain_key];
    buffer_offset = figure[mode][buffer_offset_key];
    buffer_tau = figure[mode][buffer_pole_hz_key] > 0.0 ? 1.0/(2.0*pi*figure[mode][buffer_pole_hz_key]) : 0.0;
    buffer_decay = buffer_tau > 0.0 ? $exp(-step_s/buffer_tau) : 0.0;

    taken_code = code;
    taken_mode = mode;
    taken_g_scale = g_scale;
    taken_c_scale = c_scale;
    taken_vss = vss;
  endtask

  // Node equations. OTA k gives g f(x) with f(x) = x + a2 x^2 + a3 x^3 of its
  // input difference x, written out inline because function calls are slow in
  // Icarus:
  //   C1 dV1/dt = OTA2(vcm - vo) - G1 V1
  //   C2 dV2/dt = OTA4(in - V1) - G2 V2
  //   Co dvo/dt = OTA1(vcm - vo) + OTA3(V1 - V2) - Go vo
  // The cubic is a fit about zero. Past its turning points, and past the supply,
  // it is held at its end value, so the OTA saturates rather than folding back.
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
    rate_drift = vcm_tau > 0.0 ? -swing/vcm_tau : 0.0;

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

  // Buffer: out = vss + gain (node - vss) + offset behind one pole, where the
  // node is vo in bandpass and V1 in lowpass. The pole is followed exactly for
  // a target that moves linearly over the step, since a held target would lag
  // by half a step.
  task follow_buffer(input real node);
    real target, rate;
    target = vss + buffer_gain*(node - vss) + buffer_offset;
    if (buffer_tau == 0.0) begin
      buffer_state = target;
    end else begin
      rate = (target - buffer_input)/step_s;
      buffer_state = target - buffer_tau*rate + buffer_decay*(buffer_state - buffer_input + buffer_tau*rate);
    end
    buffer_input = target;
  endtask

  initial begin
    step_s = step_ns*1e-9;
    read_parameters();
    find_turning_points();
    check_step();
    out = 0.0;
    vcm = 0.0;
  end

  always begin
    #(step_ns);

    // Icarus reads $isunknown of a concatenation of ports as 1, so it takes a vector
    pins = {lowpass, trim4, trim3, trim2, trim1, trim0};
    if ($isunknown(pins)) begin
      if (!pins_warned) $warning("alfit: trim or lowpass pin unknown at %.3f us, out held at vss", $realtime*1e-3);
      pins_warned = 1;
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

      code = int'(pins[4:0]);
      mode = int'(pins[5]);
      if (code != taken_code || mode != taken_mode || g_scale != taken_g_scale || c_scale != taken_c_scale ||
          vss != taken_vss)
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
      follow_buffer(mode == 1 ? v1 : vo);
      out = buffer_state < vss ? vss : (buffer_state > vdd ? vdd : buffer_state);
      buffer_state = out;
      vcm = level + drift + vcm_share*(vo - level);
    end
  end

  // Where the cubic turns, for every code.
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
      for (int point = 0; point < 3; point++) begin
        candidate = point == 0 ? x_low[row] : (point == 1 ? x_high[row] :
                    (a3_table[row] != 0.0 ? -a2_table[row]/(3.0*a3_table[row]) : 0.0));
        slope = 1.0 + 2.0*a2_table[row]*candidate + 3.0*a3_table[row]*candidate*candidate;
        if (candidate >= x_low[row] && candidate <= x_high[row] && slope > slope_max) slope_max = slope;
      end
    end
  endtask

  // Largest rate of the node equations in either mode at unit scales, as the
  // largest row sum of their Jacobian.
  task check_step();
    real g_max, scale, c1, c2, follower, rate;
    g_max = 0.0;
    for (int row = 0; row < 32; row++) if (g_table[row] > g_max) g_max = g_table[row];
    rate_max = 0.0;
    for (int of_mode = 0; of_mode < 2; of_mode++) begin
      scale = g_max/g_table[int'(figure[of_mode][code_nominal_key])];
      c1 = capacitance(1, of_mode);
      c2 = capacitance(2, of_mode);
      follower = g_max + figure[of_mode][g_vo_extra_key]*scale;
      if (follower <= 0.0)
        $fatal(1, "alfit: %s: g_vo_extra %g S cancels OTA1 at vo", parameter_path, figure[of_mode][g_vo_extra_key]);
      if (figure[of_mode][c_vo_key] > 0.0)
        rate = (3.0*g_max*slope_max + absolute(figure[of_mode][g_vo_extra_key])*scale)/figure[of_mode][c_vo_key];
      else
        rate = (2.0*g_max*slope_max*g_max*slope_max/follower + absolute(figure[of_mode][g_v1_key])*scale)/c1;
      if (rate > rate_max) rate_max = rate;
      rate = (g_max*slope_max + absolute(figure[of_mode][g_v1_key])*scale)/c1;
      if (rate > rate_max) rate_max = rate;
      rate = (g_max*slope_max + absolute(figure[of_mode][g_v2_key])*scale)/c2;
      if (rate > rate_max) rate_max = rate;
      for (int key = ota_lag2_key; key <= ota_lag4_key; key++)
        if (figure[of_mode][key] > 0.0 && 1.0/figure[of_mode][key] > rate_max) rate_max = 1.0/figure[of_mode][key];
    end
    if (rate_max*step_s > rk4_limit)
      $fatal(1, "alfit: %s: a step of %g ns is unstable for g %g S (largest stable step %g ns)",
             parameter_path, step_ns, g_max, 1e9*rk4_limit/rate_max);
  endtask

  // Parameter file: a line "KEY VALUE" for vdd, c_unit and each node key, the
  // node keys again as lowpass_KEY for the lowpass mode, and a line
  // "ota CODE G_S A2_PER_V A3_PER_V2 VCM_V" for each code. # starts a comment.

  // What %f reads to the end of the word. Verilator's %f also takes 0.0.1, 1e,
  // - and . (as 0 or 1), so the word must hold a digit, one point at most, no
  // point after its exponent, and end in a digit or a point.
  task read_number(input string word, output bit good, output real value);
    string rest;
    int points, exponents, digits;
    byte last;
    points = 0;
    exponents = 0;
    digits = 0;
    for (int position = 0; position < word.len(); position++) begin
      if (word[position] == "e" || word[position] == "E") exponents++;
      if (word[position] == "." && exponents > 0) points += 2;
      if (word[position] == ".") points++;
      if (word[position] >= "0" && word[position] <= "9") digits++;
    end
    last = word.len() > 0 ? word[word.len() - 1] : 0;
    rest = "";
    good = $sscanf(word, "%f%s", value, rest) != 0 && rest == "" && digits > 0 && points <= 1 && exponents <= 1 &&
           ((last >= "0" && last <= "9") || (last == "." && exponents == 0));
  endtask

  function string key_name(input int of_mode, input int key);
    string name;
    name = key_names[key];
    if (of_mode == 1) name = {"lowpass_", name};
    return name;
  endfunction

  function bit in_range(input int key, input real value);
    case (key)
      code_nominal_key: return value == int'(value) && value >= 0.0 && value <= 31.0;
      ota_scale2_key, ota_scale3_key, ota_scale4_key, buffer_gain_key: return value > 0.0;
      vcm_share_key: return value >= 0.0 && value < 1.0;
      g_v1_key, g_v2_key, g_vo_extra_key, buffer_offset_key: return 1;
      default: return value >= 0.0;
    endcase
  endfunction

  task read_parameters();
    reg [8*4096-1:0] text;  // older Icarus takes no string in $fgets
    string line, name, word [7], w0, w1, w2, w3, w4, w5, w6;
    real number [7];
    int file, line_number, count, key, of_mode, row;
    bit good;
    int key_lines [2][key_count];
    int global_lines [2];
    int ota_lines [32];
    for (key = 0; key < key_count; key++) key_lines[0][key] = 0;
    for (key = 0; key < key_count; key++) key_lines[1][key] = 0;
    for (row = 0; row < 32; row++) ota_lines[row] = 0;
    global_lines[0] = 0;
    global_lines[1] = 0;

    void'($value$plusargs("alfit_params=%s", parameter_path));
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "alfit: cannot open the parameter file %s", parameter_path);

    for (line_number = 1; $fgets(text, file) != 0; line_number++) begin
      line = string'(text);
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      w0 = ""; w1 = ""; w2 = ""; w3 = ""; w4 = ""; w5 = ""; w6 = "";
      void'($sscanf(line, "%s %s %s %s %s %s %s", w0, w1, w2, w3, w4, w5, w6));
      word = '{w0, w1, w2, w3, w4, w5, w6};
      count = 0;
      while (count < 7 && word[count] != "") count++;
      if (count == 7) $fatal(1, "alfit: %s line %0d: too many fields", parameter_path, line_number);
      for (int field = 1; field < count; field++) begin
        read_number(word[field], good, number[field]);
        if (!good)
          $fatal(1, "alfit: %s line %0d: '%s' is not a number", parameter_path, line_number, word[field]);
      end

      if (count == 0) begin
        continue;
      end else if (word[0] == "ota") begin
        if (count != 6)
          $fatal(1, "alfit: %s line %0d: an ota row needs CODE G A2 A3 VCM", parameter_path, line_number);
        row = int'(number[1]);
        if (number[1] != row || row < 0 || row > 31)
          $fatal(1, "alfit: %s line %0d: code %s is not 0 to 31", parameter_path, line_number, word[1]);
        if (ota_lines[row] != 0)
          $fatal(1, "alfit: %s line %0d: code %0d is repeated (first on line %0d)", parameter_path, line_number,
                 row, ota_lines[row]);
        ota_lines[row] = line_number;
        g_table[row] = number[2];
        a2_table[row] = number[3];
        a3_table[row] = number[4];
        vcm_table[row] = number[5];
        continue;
      end

      name = word[0];
      if (count != 2) $fatal(1, "alfit: %s line %0d: %s needs exactly one value", parameter_path, line_number, name);
      if (name == "vdd" || name == "c_unit") begin
        key = name == "vdd" ? 0 : 1;
        if (global_lines[key] != 0)
          $fatal(1, "alfit: %s line %0d: key %s is repeated (first on line %0d)", parameter_path, line_number,
                 name, global_lines[key]);
        global_lines[key] = line_number;
        if (key == 0) supply_nominal = number[1]; else c_unit = number[1];
        continue;
      end
      of_mode = name.len() > 8 && name.substr(0, 7) == "lowpass_" ? 1 : 0;
      if (of_mode == 1) name = name.substr(8, name.len() - 1);
      key = -1;
      for (int candidate = 0; candidate < key_count; candidate++)
        if (name == key_names[candidate]) key = candidate;
      if (key < 0) $fatal(1, "alfit: %s line %0d: unknown key %s", parameter_path, line_number, word[0]);
      if (key_lines[of_mode][key] != 0)
        $fatal(1, "alfit: %s line %0d: key %s is repeated (first on line %0d)", parameter_path, line_number,
               word[0], key_lines[of_mode][key]);
      key_lines[of_mode][key] = line_number;
      figure[of_mode][key] = number[1];
    end
    $fclose(file);

    // every entry, and values that make no sense
    if (global_lines[0] == 0) $fatal(1, "alfit: %s: key vdd is missing", parameter_path);
    if (global_lines[1] == 0) $fatal(1, "alfit: %s: key c_unit is missing", parameter_path);
    for (of_mode = 0; of_mode < 2; of_mode++)
      for (key = 0; key < key_count; key++)
        if (key_lines[of_mode][key] == 0)
          $fatal(1, "alfit: %s: key %s is missing", parameter_path, key_name(of_mode, key));
    for (row = 0; row < 32; row++)
      if (ota_lines[row] == 0) $fatal(1, "alfit: %s: the ota row of code %0d is missing", parameter_path, row);

    if (supply_nominal <= 0.0) $fatal(1, "alfit: %s line %0d: vdd must be positive", parameter_path, global_lines[0]);
    if (c_unit <= 0.0) $fatal(1, "alfit: %s line %0d: c_unit must be positive", parameter_path, global_lines[1]);
    for (of_mode = 0; of_mode < 2; of_mode++)
      for (key = 0; key < key_count; key++)
        if (!in_range(key, figure[of_mode][key]))
          $fatal(1, "alfit: %s line %0d: %s %g is out of its range", parameter_path, key_lines[of_mode][key],
                 key_name(of_mode, key), figure[of_mode][key]);
    for (row = 0; row < 32; row++) begin
      if (g_table[row] <= 0.0)
        $fatal(1, "alfit: %s line %0d: g of code %0d must be positive", parameter_path, ota_lines[row], row);
      if (vcm_table[row] <= 0.0 || vcm_table[row] >= supply_nominal)
        $fatal(1, "alfit: %s line %0d: vcm of code %0d is outside the supply", parameter_path, ota_lines[row], row);
    end
  endtask

endmodule

`default_nettype wire
