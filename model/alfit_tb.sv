// ALFIT model testbench: known answer, centre, tester's search, sweep, distortion and trim yield
`timescale 1ns/1ps
`default_nettype none

module alfit_tb;

  parameter real step_ns = 1.0;

  localparam real pi = 3.141592653589793;

  // design counts of C1 and C2 in MIM units, kept apart from the model's own
  localparam int c1_design_units = 16;
  localparam int c2_design_units = 4;

  real vdd = 0.0;
  real vss = 0.0;
  real in = 0.0;
  real out, vcm;
  logic [4:0] trim = '0;

  alfit #(.step_ns(step_ns)) dut (
    .vdd(vdd), .vss(vss), .in(in), .out(out), .vcm(vcm),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4])
  );

  real step_s;
  string mode;

  // tone at in, referred to the vcm pin
  real tone_hz = 1e6;
  real tone_amplitude = 0.0;
  real tone_step_rad = 0.0;
  longint tone_index = 0;

  // sums over a window
  longint window_count;
  real sum_y, sum_s, sum_c, sum_ss, sum_cc, sum_sc, sum_ys, sum_yc;
  real harmonic_sin [1:5];
  real harmonic_cos [1:5];
  bit  record_harmonics = 0;

  // results of one tone
  real out_dc, gain_re, gain_im;

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real db(real re, real im);
    return 10.0*$log10(re*re + im*im);
  endfunction

  function automatic real maximum(real first, real second);
    return first > second ? first : second;
  endfunction

  function automatic longint settle_steps(real hz);
    return longint'($ceil(maximum(8.0/hz, 10e-6)/step_s));
  endfunction

  function automatic longint window_steps(real hz);
    real periods;
    periods = maximum(4.0, $ceil(4e-6*hz - 1e-9));
    return longint'(periods/(hz*step_s) + 0.5);
  endfunction

  task automatic set_code(input int code);
    trim = code[4:0];
  endtask

  task automatic clear_window();
    window_count = 0;
    sum_y = 0.0; sum_s = 0.0; sum_c = 0.0; sum_ss = 0.0; sum_cc = 0.0; sum_sc = 0.0; sum_ys = 0.0; sum_yc = 0.0;
    for (int harmonic = 1; harmonic <= 5; harmonic++) begin
      harmonic_sin[harmonic] = 0.0;
      harmonic_cos[harmonic] = 0.0;
    end
  endtask

  // Each pass samples out as the model left it on its last edge, half a step
  // ago, and drives in for the model's next step at the middle of that step.
  task automatic run_steps(input longint steps, input bit record);
    real theta, y, s, c;
    for (longint pass = 0; pass < steps; pass++) begin
      if (record) begin
        theta = tone_step_rad*real'(tone_index);
        y = out;
        s = $sin(theta);
        c = $cos(theta);
        window_count++;
        sum_y += y; sum_s += s; sum_c += c;
        sum_ss += s*s; sum_cc += c*c; sum_sc += s*c;
        sum_ys += y*s; sum_yc += y*c;
        if (record_harmonics)
          for (int harmonic = 1; harmonic <= 5; harmonic++) begin
            harmonic_sin[harmonic] += y*$sin(harmonic*theta);
            harmonic_cos[harmonic] += y*$cos(harmonic*theta);
          end
      end
      if (tone_amplitude == 0.0)
        in = vcm;
      else
        in = vcm + tone_amplitude*$sin(tone_step_rad*(real'(tone_index) + 0.5));
      tone_index++;
      #(step_ns);
    end
  endtask

  task automatic start_tone(input real hz, input real amplitude);
    tone_hz = hz;
    tone_amplitude = amplitude;
    tone_step_rad = 2.0*pi*hz*step_s;
    tone_index = 0;
  endtask

  // Least-squares fit of out = dc + a sin + b cos over the window, which
  // needs no whole number of steps in a period. The response is (a + j b)/amplitude.
  task automatic fit_window();
    real n, m11, m12, m13, m22, m23, m33, r1, r2, r3, det, dc, a, b;
    n = real'(window_count);
    m11 = n; m12 = sum_s; m13 = sum_c; m22 = sum_ss; m23 = sum_sc; m33 = sum_cc;
    r1 = sum_y; r2 = sum_ys; r3 = sum_yc;
    det = m11*(m22*m33 - m23*m23) - m12*(m12*m33 - m23*m13) + m13*(m12*m23 - m22*m13);
    dc = (r1*(m22*m33 - m23*m23) - m12*(r2*m33 - m23*r3) + m13*(r2*m23 - m22*r3))/det;
    a = (m11*(r2*m33 - m23*r3) - r1*(m12*m33 - m23*m13) + m13*(m12*r3 - r2*m13))/det;
    b = (m11*(m22*r3 - r2*m23) - m12*(m12*r3 - r2*m13) + r1*(m12*m23 - m22*m13))/det;
    out_dc = dc;
    gain_re = a/tone_amplitude;
    gain_im = b/tone_amplitude;
  endtask

  // response of out against in at one frequency, after settling
  task automatic measure(input real hz, input real amplitude);
    if (!(hz > 1e3 && hz < 0.05/step_s)) $fatal(1, "alfit_tb: a tone at %g Hz is out of range", hz);
    start_tone(hz, amplitude);
    run_steps(settle_steps(hz), 0);
    clear_window();
    run_steps(window_steps(hz), 1);
    fit_window();
  endtask

  function automatic real guess_centre(int code);
    real c1, c2;
    c1 = dut.c1_units*dut.c_unit + dut.c_v1_extra;
    c2 = dut.c2_units*dut.c_unit + dut.c_v2_extra;
    return dut.g_scale*dut.g_table[code]/(2.0*pi*dut.c_scale*$sqrt(c1*c2));
  endfunction

  // small-signal tone for the centre
  localparam real small_amplitude = 1e-3;

  real centre_hz, centre_q, peak_db;

  task automatic level_at(input real log_hz, output real level_db);
    measure($exp(log_hz), small_amplitude);
    level_db = db(gain_re, gain_im);
    if (!(level_db > -1e3 && level_db < 1e3))
      $fatal(1, "alfit_tb: out does not follow the tone at %g Hz (%g dB)", $exp(log_hz), level_db);
  endtask

  // One -3 dB point on log frequency: a first step on the slope that an ideal
  // biquad of the estimated Q has there, then secant steps.
  task automatic find_edge(input real start, input real slope, input real target_db, output real edge_hz);
    real u0, u1, e0, e1, u2;
    int  iteration;
    u0 = start;
    level_at(u0, e0);
    e0 -= target_db;
    u1 = u0 - e0/slope;
    level_at(u1, e1);
    e1 -= target_db;
    for (iteration = 0; iteration < 12 && !(absolute(u1 - u0) < 1e-7) && e1 != e0; iteration++) begin
      u2 = u1 - e1*(u1 - u0)/(e1 - e0);
      u0 = u1;
      e0 = e1;
      u1 = u2;
      level_at(u1, e1);
      e1 -= target_db;
    end
    if (!(absolute(u1 - u0) < 1e-6))
      $fatal(1, "alfit_tb: no -3 dB point found near %g Hz", $exp(start));
    edge_hz = $exp(u1);
  endtask

  // Centre and Q from the -3 dB points, as the AC bench takes them. Three
  // levels on log frequency walk toward the higher side until the middle one
  // is highest, and the peak is then the vertex of their parabola, taken again
  // closer in while the vertex is far from the middle.
  task automatic find_centre(input int code);
    real u, delta, below, middle, above, curve, shift, q_guess, lower_x, upper_x, lower_hz, upper_hz;
    int  moves;
    bit  found;
    set_code(code);
    u = $ln(guess_centre(code));
    delta = 0.03;
    level_at(u - delta, below);
    level_at(u, middle);
    level_at(u + delta, above);
    found = 0;
    for (moves = 0; moves < 24 && !found; moves++) begin
      curve = below - 2.0*middle + above;
      if (absolute(below - middle) + absolute(above - middle) < 1e-6)
        $fatal(1, "alfit_tb: no peak at code %0d, the response is flat near %g Hz", code, $exp(u));
      if (middle >= below && middle >= above && curve < 0.0) begin
        shift = delta*(below - above)/(2.0*curve);
        shift = shift > delta/2.0 ? delta/2.0 : (shift < -delta/2.0 ? -delta/2.0 : shift);
        found = absolute(shift) < delta/3.0;
        if (!found) begin
          u += shift;
          delta = delta/2.0;
          level_at(u - delta, below);
          level_at(u, middle);
          level_at(u + delta, above);
        end
      end else if (above > below) begin
        u += delta;
        below = middle;
        middle = above;
        level_at(u + delta, above);
      end else begin
        u -= delta;
        above = middle;
        middle = below;
        level_at(u - delta, below);
      end
    end
    if (!found) $fatal(1, "alfit_tb: no peak found at code %0d near %g Hz", code, $exp(u));
    u += shift;
    peak_db = middle - (above - below)*(above - below)/(8.0*curve);

    // near its peak a biquad falls by 10 log10(e) 4 Q^2 u^2 dB
    q_guess = $sqrt(-curve/(delta*delta)/(2.0*4.0*4.342944819));
    upper_x = (1.0/q_guess + $sqrt(1.0/(q_guess*q_guess) + 4.0))/2.0;
    lower_x = 1.0/upper_x;
    find_edge(u + $ln(lower_x), 4.342944819*q_guess*(lower_x + 1.0/lower_x), peak_db - 3.0103, lower_hz);
    find_edge(u + $ln(upper_x), -4.342944819*q_guess*(upper_x + 1.0/upper_x), peak_db - 3.0103, upper_hz);
    centre_hz = $sqrt(lower_hz*upper_hz);
    centre_q = centre_hz/(upper_hz - lower_hz);
  endtask

  // The tester's five-step search: each trial starts a tone of 1 MHz at the
  // operating point of its code and takes the last 4 of 12 periods of out, less
  // their mean, against sin and cos of the tone. The bit is kept while the
  // phase is below the reference. The code is set without a tone for as long
  // as makes 10 us before the window, which is 2 us at 1 MHz.
  task automatic search(input real amplitude, input real reference_deg, output int code);
    longint period_steps, quiet_steps;
    real reference, in_phase, quadrature;
    int  trial;
    reference = reference_deg*pi/180.0;
    period_steps = longint'(1.0/(1e6*step_s) + 0.5);
    quiet_steps = settle_steps(1e6) - 8*period_steps;
    if (quiet_steps < 0) quiet_steps = 0;
    code = 0;
    for (int step = 16; step >= 1; step = step/2) begin
      trial = code + step;
      set_code(trial);
      start_tone(1e6, 0.0);
      run_steps(quiet_steps, 0);

      start_tone(1.0/(period_steps*step_s), amplitude);
      run_steps(8*period_steps, 0);
      clear_window();
      run_steps(4*period_steps, 1);
      in_phase = (sum_ys - sum_y*sum_s/window_count)/window_count;
      quadrature = (sum_yc - sum_y*sum_c/window_count)/window_count;
      if ($sin(reference)*in_phase - $cos(reference)*quadrature > 0.0) code = trial;
    end
    start_tone(1e6, 0.0);
    set_code(code);
  endtask

  task automatic sweep();
    for (int code = 0; code < 32; code++) begin
      find_centre(code);
      $display("centre_code%0d_hz = %.9g", code, centre_hz);
      $display("q_code%0d = %.6g", code, centre_q);
    end
  endtask

  // centre, Q, peak gain and the phase of out against in at the centre
  task automatic report_centre(input int code);
    real phase_deg;
    find_centre(code);
    measure(centre_hz, small_amplitude);
    phase_deg = 180.0/pi*$atan2(gain_im, gain_re);
    if (phase_deg < 0.0) phase_deg += 360.0;
    $display("centre_code%0d_hz = %.9g", code, centre_hz);
    $display("q_code%0d = %.6g", code, centre_q);
    $display("peak_gain_code%0d_db = %.6g", code, db(gain_re, gain_im));
    $display("phase_code%0d_deg = %.6g", code, phase_deg);
  endtask

  // Harmonics of out by a DFT over whole periods. The tone is moved to the
  // nearest whole number of steps in a period (a few hundred ppm at most), so
  // every harmonic falls on a bin.
  task automatic distortion(input int code);
    int    sizes [5];
    real   peak_gain, amplitude, harmonic [1:5], rest;
    real   hz;
    longint period_steps, settle, window;
    sizes[0] = 20;
    sizes[1] = 50;
    sizes[2] = 100;
    sizes[3] = 200;
    sizes[4] = 400;
    find_centre(code);
    $display("centre_code%0d_hz = %.9g", code, centre_hz);
    period_steps = longint'(1.0/(centre_hz*step_s) + 0.5);
    hz = 1.0/(period_steps*step_s);
    measure(hz, small_amplitude);
    peak_gain = $sqrt(gain_re*gain_re + gain_im*gain_im);

    settle = period_steps*longint'($ceil(real'(settle_steps(hz))/period_steps));
    window = period_steps*longint'($ceil(real'(window_steps(hz))/period_steps));
    record_harmonics = 1;
    // The tone is sized by the small-signal gain, as the transistor benches size
    // it, so out falls short of the size where the OTAs compress.
    foreach (sizes[size]) begin
      amplitude = 0.5e-3*sizes[size]/peak_gain;
      start_tone(hz, amplitude);
      run_steps(settle, 0);
      clear_window();
      run_steps(window, 1);
      for (int k = 1; k <= 5; k++)
        harmonic[k] = 2.0*$sqrt(harmonic_sin[k]*harmonic_sin[k] + harmonic_cos[k]*harmonic_cos[k])/window_count;
      $display("out_%0dmvpp = %.5g", sizes[size], 2e3*harmonic[1]);
      rest = $sqrt(harmonic[2]*harmonic[2] + harmonic[3]*harmonic[3] + harmonic[4]*harmonic[4] +
                   harmonic[5]*harmonic[5]);
      $display("hd2_%0dmvpp_dbc = %.5g", sizes[size], 20.0*$log10(harmonic[2]/harmonic[1]));
      $display("hd3_%0dmvpp_dbc = %.5g", sizes[size], 20.0*$log10(harmonic[3]/harmonic[1]));
      $display("thd_%0dmvpp_dbc = %.5g", sizes[size], 20.0*$log10(rest/harmonic[1]));
    end
    record_harmonics = 0;
    start_tone(hz, 0.0);
  endtask

  // xorshift64 and Box-Muller, so both simulators draw the same dies
  longint unsigned random_state;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5)/9007199254740992.0;
  endfunction

  function automatic real normal();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0*$ln(first))*$cos(2.0*pi*second);
  endfunction

  // nominal centres, each measured once at unit scales
  real nominal_centres [32];
  bit  nominal_known [32];

  task automatic nominal_centre(input int code, output real hz);
    real g_keep, c_keep;
    if (!nominal_known[code]) begin
      g_keep = dut.g_scale;
      c_keep = dut.c_scale;
      dut.g_scale = 1.0;
      dut.c_scale = 1.0;
      find_centre(code);
      nominal_centres[code] = centre_hz;
      nominal_known[code] = 1;
      dut.g_scale = g_keep;
      dut.c_scale = c_keep;
    end
    hz = nominal_centres[code];
  endtask

  // Trim yield over drawn dies. A die's search runs on the model with its
  // g_scale and c_scale, and its trimmed centre is the nominal centre at the
  // chosen code times g_scale/c_scale. That is exact, because scaling every g
  // and every C by one factor only scales the time axis. The buffer pole is the
  // one part that does not scale, so it is left out of that product, though it
  // is in the search. Nominal centres are measured only at the codes that dies
  // land on, which gives the same figures as a whole sweep in less time.
  task automatic trim_yield(input real amplitude, input real reference_deg);
    int  dies, seed, code, passed, edge_misses;
    bit  print_dies;
    real sigma_mismatch, sigma_res, sigma_cap, mismatch, res, cap;
    real g_scale, c_scale, centre, nominal, trimmed, error_pct, worst_pct, ratio, sum, sum_squares, mean;
    dies = 1000;
    seed = 1;
    sigma_res = 3.5;
    sigma_cap = 2.7;
    void'($value$plusargs("dies=%d", dies));
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("sigma_mismatch_pct=%f", sigma_mismatch))
      $fatal(1, "alfit_tb: yield needs +sigma_mismatch_pct=X");
    void'($value$plusargs("sigma_res_pct=%f", sigma_res));
    void'($value$plusargs("sigma_cap_pct=%f", sigma_cap));
    print_dies = $test$plusargs("print_dies");
    if (dies < 1) $fatal(1, "alfit_tb: yield needs at least one die");

    for (int row = 0; row < 32; row++) nominal_known[row] = 0;
    nominal_centre(dut.code_nominal, nominal);

    random_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
    if (random_state == 0) random_state = 1;
    for (int warm = 0; warm < 16; warm++) void'(uniform());

    passed = 0;
    edge_misses = 0;
    worst_pct = 0.0;
    sum = 0.0;
    sum_squares = 0.0;
    for (int die = 0; die < dies; die++) begin
      mismatch = 0.01*sigma_mismatch*normal();
      res = 0.01*sigma_res*normal();
      cap = 0.01*sigma_cap*normal();
      g_scale = (1.0 + mismatch)/(1.0 + res);
      c_scale = 1.0 + cap;
      dut.g_scale = g_scale;
      dut.c_scale = c_scale;

      search(amplitude, reference_deg, code);
      nominal_centre(code, centre);
      trimmed = centre*g_scale/c_scale;
      error_pct = 100.0*absolute(trimmed/1e6 - 1.0);
      ratio = g_scale/c_scale;
      sum += ratio;
      sum_squares += ratio*ratio;
      if (error_pct <= 2.0) begin
        passed++;
        if (error_pct > worst_pct) worst_pct = error_pct;
      end else if (code == 0 || code == 31) begin
        edge_misses++;
      end
      if (print_dies) begin
        $display("die%0d_g_scale = %.9g", die, g_scale);
        $display("die%0d_c_scale = %.9g", die, c_scale);
        $display("die%0d_code = %0d", die, code);
        $display("die%0d_error_pct = %.9g", die, error_pct);
      end
    end
    dut.g_scale = 1.0;
    dut.c_scale = 1.0;

    mean = sum/dies;
    $display("dies = %0d", dies);
    $display("yield_pct = %.6g", 100.0*passed/dies);
    $display("untrimmed_sigma_pct = %.5g",
             dies > 1 ? 100.0*$sqrt(maximum(0.0, (sum_squares - dies*mean*mean)/(dies - 1))) : 0.0);
    $display("trimmed_error_max_pct = %.9g", worst_pct);
    $display("edge_miss_dies = %0d", edge_misses);
  endtask

  // the file as the model read it
  task automatic print_parameters();
    $display("vdd = %.17g", dut.supply_nominal);
    $display("c_unit = %.17g", dut.c_unit);
    $display("c_v1_extra = %.17g", dut.c_v1_extra);
    $display("c_v2_extra = %.17g", dut.c_v2_extra);
    $display("c_vo = %.17g", dut.c_vo);
    $display("g_v1 = %.17g", dut.g_v1);
    $display("g_v2 = %.17g", dut.g_v2);
    $display("g_vo_extra = %.17g", dut.g_vo_extra);
    $display("code_nominal = %0d", dut.code_nominal);
    $display("buffer_gain = %.17g", dut.buffer_gain);
    $display("buffer_offset = %.17g", dut.buffer_offset);
    $display("buffer_pole_hz = %.17g", dut.buffer_pole_hz);
    $display("ota_scale2 = %.17g", dut.scale2);
    $display("ota_scale3 = %.17g", dut.scale3);
    $display("ota_scale4 = %.17g", dut.scale4);
    $display("ota_lag2 = %.17g", dut.lag2);
    $display("ota_lag3 = %.17g", dut.lag3);
    $display("ota_lag4 = %.17g", dut.lag4);
    $display("vcm_share = %.17g", dut.vcm_share);
    $display("vcm_pole_hz = %.17g", dut.vcm_pole_hz);
    for (int row = 0; row < 32; row++) begin
      $display("g_code%0d_s = %.17g", row, dut.g_table[row]);
      $display("a2_code%0d = %.17g", row, dut.a2_table[row]);
      $display("a3_code%0d = %.17g", row, dut.a3_table[row]);
      $display("vcm_code%0d_v = %.17g", row, dut.vcm_table[row]);
    end
  endtask

  // The known answer needs an ideal file, whose response is exactly
  // -(g/C2) s / (s^2 + (g/C1) s + g^2/(C1 C2)) times the buffer's gain of 1.
  task automatic check(input int code);
    real c1, c2, expected_centre, expected_q, expected_gain, expected_dc;
    bit  missed;
    if (dut.c_v1_extra != 0.0 || dut.c_v2_extra != 0.0 || dut.c_vo != 0.0 || dut.g_v1 != 0.0 ||
        dut.g_v2 != 0.0 || dut.g_vo_extra != 0.0 || dut.buffer_pole_hz != 0.0 || dut.buffer_gain != 1.0 ||
        dut.scale2 != 1.0 || dut.scale3 != 1.0 || dut.scale4 != 1.0 || dut.lag2 != 0.0 || dut.lag3 != 0.0 ||
        dut.lag4 != 0.0 || dut.vcm_share != 0.0)
      $fatal(1, "alfit_tb: check needs an ideal file (no extras, no G, c_vo 0, no buffer pole, buffer_gain 1, OTA scales 1, no lags, no vcm share)");
    for (int row = 0; row < 32; row++)
      if (dut.a2_table[row] != 0.0 || dut.a3_table[row] != 0.0)
        $fatal(1, "alfit_tb: check needs an ideal file, but code %0d has a2 or a3", row);

    c1 = c1_design_units*dut.c_unit;
    c2 = c2_design_units*dut.c_unit;
    expected_centre = dut.g_table[code]/(2.0*pi*$sqrt(c1*c2));
    expected_q = $sqrt(c1/c2);
    expected_gain = -c1/c2;
    expected_dc = vss + dut.vcm_table[code] + dut.buffer_offset;

    find_centre(code);
    measure(centre_hz, small_amplitude);
    $display("centre_hz = %.9g", centre_hz);
    $display("q = %.6g", centre_q);
    $display("expected_centre_hz = %.9g", expected_centre);
    $display("expected_q = %.6g", expected_q);
    $display("centre_gain = %.6g", gain_re);
    $display("centre_gain_imag = %.6g", gain_im);
    $display("expected_centre_gain = %.6g", expected_gain);
    $display("out_dc_v = %.6g", out_dc);
    $display("expected_out_dc_v = %.6g", expected_dc);

    // written so that a NaN misses
    missed = !(absolute(centre_hz/expected_centre - 1.0) <= 0.005) || !(absolute(centre_q/expected_q - 1.0) <= 0.005) ||
             !(absolute(gain_re/expected_gain - 1.0) <= 0.005) || !(absolute(gain_im/expected_gain) <= 0.005) ||
             !(absolute(out_dc - expected_dc) <= 1e-3);
    if (missed) $fatal(1, "alfit_tb: model check failed at code %0d", code);
    $display("model check passed");
  endtask

  initial begin
    int  code, chosen;
    real amplitude, reference_deg;
    step_s = step_ns*1e-9;

    // the model reads its file at time 0, and the bench works half a step off its edges
    #(step_ns/2.0);
    vdd = dut.supply_nominal;
    code = dut.code_nominal;
    void'($value$plusargs("code=%d", code));
    if (code < 0 || code > 31) $fatal(1, "alfit_tb: +code=%0d is not 0 to 31", code);
    amplitude = 0.0125;
    void'($value$plusargs("amplitude=%f", amplitude));
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "alfit_tb: no +mode= given");

    if (mode == "check") begin
      check(code);
    end else if (mode == "centre") begin
      report_centre(code);
    end else if (mode == "search") begin
      if (!$value$plusargs("reference_deg=%f", reference_deg)) $fatal(1, "alfit_tb: search needs +reference_deg=D");
      search(amplitude, reference_deg, chosen);
      find_centre(chosen);
      $display("code = %0d", chosen);
      $display("trim_centre_hz = %.9g", centre_hz);
      $display("trim_error_pct = %.6g", 100.0*absolute(centre_hz/1e6 - 1.0));
    end else if (mode == "sweep") begin
      sweep();
    end else if (mode == "parameters") begin
      print_parameters();
    end else if (mode == "distortion") begin
      distortion(code);
    end else if (mode == "yield") begin
      if (!$value$plusargs("reference_deg=%f", reference_deg)) $fatal(1, "alfit_tb: yield needs +reference_deg=D");
      trim_yield(amplitude, reference_deg);
    end else begin
      $fatal(1, "alfit_tb: unknown mode %s", mode);
    end
    $finish;
  end

endmodule

`default_nettype wire
