// ALFIT model testbench: known answer, centre or cutoff, tester's search, sweep, distortion and trim yield
// +lowpass runs every mode of the bench with the lowpass pin high.
`timescale 1ns/1ps
`default_nettype none

module alfit_tb;

  parameter real step_ns = 1.0;

  localparam real pi = 3.141592653589793;

  // design counts of C1 and C2 in MIM units in bandpass and lowpass, kept apart from the model's own
  localparam int c1_design_units = 16, c2_design_units = 4;
  localparam int c1_lowpass_design_units = 11, c2_lowpass_design_units = 24;

  real vdd = 0.0;
  real vss = 0.0;
  real in = 0.0;
  real out, vcm;
  logic [4:0] trim = '0;
  logic lowpass = 0;

  alfit #(.step_ns(step_ns)) dut (
    .vdd(vdd), .vss(vss), .in(in), .out(out), .vcm(vcm),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .lowpass(lowpass)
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
    return dut.g_scale*dut.g_table[code]/
           (2.0*pi*dut.c_scale*$sqrt(dut.capacitance(1, int'(lowpass))*dut.capacitance(2, int'(lowpass))));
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

  // lag of out behind in, in degrees from -90 to 270
  task automatic lag_at(input real log_hz, output real lag_deg);
    measure($exp(log_hz), small_amplitude);
    lag_deg = -180.0/pi*$atan2(gain_im, gain_re);
    if (lag_deg < -90.0) lag_deg += 360.0;
  endtask

  // Where the level in dB (or the lag in degrees) reaches TARGET on log
  // frequency: a first step on SLOPE, the slope that an ideal biquad has
  // there, then secant steps. It returns the last miss too.
  task automatic secant(input bit lag, input real start, input real slope, input real target, output real log_hz,
                        output real miss);
    real u0, u1, e0, e1, u2;
    int  iteration;
    u0 = start;
    if (lag) lag_at(u0, e0); else level_at(u0, e0);
    e0 -= target;
    u1 = u0 - e0/slope;
    if (lag) lag_at(u1, e1); else level_at(u1, e1);
    e1 -= target;
    for (iteration = 0; iteration < 12 && !(absolute(u1 - u0) < 1e-7) && e1 != e0; iteration++) begin
      u2 = u1 - e1*(u1 - u0)/(e1 - e0);
      u0 = u1;
      e0 = e1;
      u1 = u2;
      if (lag) lag_at(u1, e1); else level_at(u1, e1);
      e1 -= target;
    end
    if (!(absolute(u1 - u0) < 1e-6))
      $fatal(1, "alfit_tb: no %s found near %g Hz", lag ? "lag of 90 degrees" : "-3 dB point", $exp(start));
    log_hz = u1;
    miss = e1;
  endtask

  // Centre and Q from the -3 dB points, as the AC bench takes them. Three
  // levels on log frequency walk toward the higher side until the middle one
  // is highest, and the peak is then the vertex of their parabola, taken again
  // closer in while the vertex is far from the middle.
  task automatic find_centre(input int code);
    real u, delta, below, middle, above, curve, shift, q_guess, lower_x, upper_x, lower_hz, upper_hz, miss;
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
    secant(0, u + $ln(lower_x), 4.342944819*q_guess*(lower_x + 1.0/lower_x), peak_db - 3.0103, lower_hz, miss);
    secant(0, u + $ln(upper_x), -4.342944819*q_guess*(upper_x + 1.0/upper_x), peak_db - 3.0103, upper_hz, miss);
    lower_hz = $exp(lower_hz);
    upper_hz = $exp(upper_hz);
    centre_hz = $sqrt(lower_hz*upper_hz);
    centre_q = centre_hz/(upper_hz - lower_hz);
  endtask

  // Cutoff of the lowpass, where out lags in by 90 degrees. The lag grows by
  // about 2 Q rad per unit of log frequency there.
  real gain_cutoff_re, gain_cutoff_im;

  task automatic find_cutoff(input int code);
    real u, miss;
    set_code(code);
    secant(1, $ln(guess_centre(code)), 180.0/pi*2.0*0.7071, 90.0, u, miss);
    if (!(absolute(miss) < 0.01))
      $fatal(1, "alfit_tb: the lag at code %0d ends %g degrees from 90", code, miss);
    centre_hz = $exp(u);
    gain_cutoff_re = gain_re;
    gain_cutoff_im = gain_im;
  endtask

  // the centre in bandpass, the cutoff in lowpass, as centre_hz
  task automatic find_f0(input int code);
    if (lowpass) find_cutoff(code); else find_centre(code);
  endtask

  // The tester's five-step search: each trial starts a tone of 1 MHz (500 kHz in
  // lowpass) at the operating point of its code and takes the last 4 of 12
  // periods of out, less their mean, against sin and cos of the tone. The bit is
  // kept while the phase is below the reference (lags more than it in lowpass).
  // The code is set without a tone for as long as makes the settling time
  // before the window, which is 2 us at 1 MHz and none at 500 kHz.
  function automatic real target_hz();
    return lowpass ? 500e3 : 1e6;
  endfunction

  task automatic search(input real amplitude, input real reference_deg, output int code);
    longint period_steps, quiet_steps;
    real reference, in_phase, quadrature;
    int  trial;
    reference = reference_deg*pi/180.0;
    period_steps = longint'(1.0/(target_hz()*step_s) + 0.5);
    quiet_steps = settle_steps(target_hz()) - 8*period_steps;
    if (quiet_steps < 0) quiet_steps = 0;
    code = 0;
    for (int step = 16; step >= 1; step = step/2) begin
      trial = code + step;
      set_code(trial);
      start_tone(target_hz(), 0.0);
      run_steps(quiet_steps, 0);

      start_tone(1.0/(period_steps*step_s), amplitude);
      run_steps(8*period_steps, 0);
      clear_window();
      run_steps(4*period_steps, 1);
      in_phase = (sum_ys - sum_y*sum_s/window_count)/window_count;
      quadrature = (sum_yc - sum_y*sum_c/window_count)/window_count;
      if ($sin(reference)*in_phase - $cos(reference)*quadrature > 0.0) code = trial;
    end
    start_tone(target_hz(), 0.0);
    set_code(code);
  endtask

  task automatic sweep();
    for (int code = 0; code < 32; code++) begin
      find_f0(code);
      if (lowpass) begin
        $display("cutoff_code%0d_hz = %.9g", code, centre_hz);
      end else begin
        $display("centre_code%0d_hz = %.9g", code, centre_hz);
        $display("q_code%0d = %.6g", code, centre_q);
      end
    end
  endtask

  // centre, Q, peak gain and the phase of out against in at the centre; in
  // lowpass the cutoff and the gain there
  task automatic report_centre(input int code);
    real phase_deg;
    if (lowpass) begin
      find_cutoff(code);
      $display("cutoff_code%0d_hz = %.9g", code, centre_hz);
      $display("cutoff_gain_code%0d_db = %.6g", code, db(gain_cutoff_re, gain_cutoff_im));
      return;
    end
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
    if (lowpass) $fatal(1, "alfit_tb: distortion runs in bandpass");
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
      find_f0(code);
      nominal_centres[code] = centre_hz;
      nominal_known[code] = 1;
      dut.g_scale = g_keep;
      dut.c_scale = c_keep;
    end
    hz = nominal_centres[code];
  endtask

  // Trim yield over drawn dies, in either mode. A die's search runs on the model
  // with its g_scale and c_scale, and its trimmed centre is the nominal centre at the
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
    nominal_centre(code_nominal(), nominal);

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
      error_pct = 100.0*absolute(trimmed/target_hz() - 1.0);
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

  function automatic int code_nominal();
    return int'(dut.figure[int'(lowpass)][dut.code_nominal_key]);
  endfunction

  // the file as the model read it
  task automatic print_parameters();
    $display("vdd = %.17g", dut.supply_nominal);
    $display("c_unit = %.17g", dut.c_unit);
    for (int of_mode = 0; of_mode < 2; of_mode++)
      for (int key = 0; key < dut.key_count; key++)
        $display("%s = %.17g", dut.key_name(of_mode, key), dut.figure[of_mode][key]);
    for (int row = 0; row < 32; row++) begin
      $display("g_code%0d_s = %.17g", row, dut.g_table[row]);
      $display("a2_code%0d = %.17g", row, dut.a2_table[row]);
      $display("a3_code%0d = %.17g", row, dut.a3_table[row]);
      $display("vcm_code%0d_v = %.17g", row, dut.vcm_table[row]);
    end
  endtask

  // The known answer needs an ideal file, whose response in bandpass is exactly
  // -(g/C2) s / (s^2 + (g/C1) s + g^2/(C1 C2)) and in lowpass
  // g^2/(C1 C2) / (s^2 + (g/C1) s + g^2/(C1 C2)), times the buffer's gain of 1.
  // At the lowpass cutoff that is -j Q.
  task automatic check(input int code);
    int  of_mode;
    real value, c1, c2, expected_centre, expected_q, expected_re, expected_im, expected_dc;
    bit  missed;
    of_mode = int'(lowpass);
    for (int key = 0; key < dut.key_count; key++) begin
      value = dut.figure[of_mode][key];
      if (key == dut.ota_scale2_key || key == dut.ota_scale3_key || key == dut.ota_scale4_key ||
          key == dut.buffer_gain_key ? value != 1.0 : key != dut.code_nominal_key && key != dut.buffer_offset_key && value != 0.0)
        $fatal(1, "alfit_tb: check needs an ideal file, but %s is %g", dut.key_name(of_mode, key), value);
    end
    for (int row = 0; row < 32; row++)
      if (dut.a2_table[row] != 0.0 || dut.a3_table[row] != 0.0)
        $fatal(1, "alfit_tb: check needs an ideal file, but code %0d has a2 or a3", row);

    c1 = (lowpass ? c1_lowpass_design_units : c1_design_units)*dut.c_unit;
    c2 = (lowpass ? c2_lowpass_design_units : c2_design_units)*dut.c_unit;
    expected_centre = dut.g_table[code]/(2.0*pi*$sqrt(c1*c2));
    expected_q = $sqrt(c1/c2);
    expected_re = lowpass ? 0.0 : -c1/c2;
    expected_im = lowpass ? -expected_q : 0.0;
    expected_dc = vss + dut.vcm_table[code] + dut.figure[of_mode][dut.buffer_offset_key];

    if (lowpass) begin
      find_cutoff(code);
      centre_q = $sqrt(gain_cutoff_re*gain_cutoff_re + gain_cutoff_im*gain_cutoff_im);
    end else begin
      find_centre(code);
    end
    measure(centre_hz, small_amplitude);
    $display("centre_hz = %.9g", centre_hz);
    $display("q = %.6g", centre_q);
    $display("expected_centre_hz = %.9g", expected_centre);
    $display("expected_q = %.6g", expected_q);
    $display("centre_gain = %.6g", gain_re);
    $display("centre_gain_imag = %.6g", gain_im);
    $display("expected_centre_gain = %.6g", expected_re);
    $display("expected_centre_gain_imag = %.6g", expected_im);
    $display("out_dc_v = %.6g", out_dc);
    $display("expected_out_dc_v = %.6g", expected_dc);

    // written so that a NaN misses
    missed = !(absolute(centre_hz/expected_centre - 1.0) <= 0.005) || !(absolute(centre_q/expected_q - 1.0) <= 0.005) ||
             !(absolute(gain_re - expected_re) <= 0.005*expected_q) || !(absolute(gain_im - expected_im) <= 0.005*expected_q) ||
             !(absolute(out_dc - expected_dc) <= 1e-3);
    if (missed) $fatal(1, "alfit_tb: model check failed at code %0d%s", code, lowpass ? " in lowpass" : "");
    $display("model check passed");
  endtask

  initial begin
    int  code, chosen;
    real amplitude, reference_deg;
    step_s = step_ns*1e-9;
    lowpass = $test$plusargs("lowpass");

    // the model reads its file at time 0, and the bench works half a step off its edges
    #(step_ns/2.0);
    vdd = dut.supply_nominal;
    code = code_nominal();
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
      find_f0(chosen);
      $display("code = %0d", chosen);
      $display("trim_%s_hz = %.9g", lowpass ? "cutoff" : "centre", centre_hz);
      $display("trim_error_pct = %.6g", 100.0*absolute(centre_hz/target_hz() - 1.0));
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
