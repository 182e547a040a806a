// Self-checking testbench of the rapgmc model: start-up, multitone response in both ranges and offset.
`timescale 1ps / 1fs

module rapgmc_tb;

  localparam real STEP = 100e-12;
  localparam int STEP_PS = 100;
  localparam int TONES = 30;
  localparam real PI = 3.14159265358979;

  // CHECK TOLERANCES
  localparam real LOCK_MV = 0.5;          // settled vtune against the lock the parameters give
  localparam real RESPONSE_DB = 0.02;     // multitone gain against the response of the same equations
  localparam real PHASE_DEG = 0.2;
  localparam real CUTOFF_PCT = 0.2;
  localparam real SETTLE_SHARE = 0.3;     // settling time against its slew and exponential estimate
  localparam real OFFSET_SHARE = 0.01;

  logic tick = 0;
  logic offset_tick = 0;
  logic offset_running = 1;
  logic range_high = 0;
  logic enable = 0;
  real vin = 0;
  real vout, vtune, vtunec, lock_error;
  real vout_offset, vtune_offset, vtunec_offset, lock_error_offset;
  int failures = 0;

  rapgmc_model #(.CHARACTERISATION("parameters.txt"), .STEP(STEP)) dut (
    .tick(tick), .range_high(range_high), .enable(enable), .vin(vin),
    .vout(vout), .vtune(vtune), .vtunec(vtunec), .lock_error(lock_error));

  // the same filter with a known offset in each cell, stepped until the end of start-up
  rapgmc_model #(.CHARACTERISATION("parameters_offset.txt"), .STEP(STEP)) offset_dut (
    .tick(offset_tick), .range_high(1'b0), .enable(enable), .vin(0.0),
    .vout(vout_offset), .vtune(vtune_offset), .vtunec(vtunec_offset), .lock_error(lock_error_offset));

  function automatic logic bad(input real x);
    return x != x || x > 1e3 || x < -1e3;
  endfunction

  task automatic check(input string name, input real value, input real expected, input real tolerance);
    real error;
    error = value - expected;
    if (error < 0) error = -error;
    if (bad(value) || bad(expected) || error > tolerance) begin
      $display("check %s failed: %g against %g, tolerance %g", name, value, expected, tolerance);
      failures++;
    end else
      $display("check %s passed: %g against %g", name, value, expected);
  endtask

  // STEPPING
  real time_now = 0;
  task automatic run(input real seconds);
    int steps;
    steps = int'(seconds / STEP);
    for (int n = 0; n < steps; n++) begin
      #(STEP_PS / 2) begin
        tick = 1;
        offset_tick = offset_running;
      end
      #(STEP_PS / 2) begin
        tick = 0;
        offset_tick = 0;
      end
      time_now += STEP;
      if (bad(vout) || bad(vtune) || bad(vtunec) || bad(lock_error) || bad(vout_offset)) begin
        $display("unknown or NaN output at %g s: vout %g vtune %g vtunec %g", time_now, vout, vtune, vtunec);
        $fatal(1, "model output not a number");
      end
    end
  endtask

  // START-UP
  // vtune is sampled every 10 ns from enable; the settling time is the last sample more than 5 mV
  // from the final value
  localparam int SAMPLES = 500;
  real trace [0:SAMPLES-1];
  real settle_s, vtune_final;

  task automatic startup();
    real lock, rate_up, error_start, slope, tau, linear, estimate;
    int last;
    enable = 1;
    for (int n = 0; n < SAMPLES; n++) begin
      run(10e-9);
      trace[n] = vtune;
    end
    vtune_final = trace[SAMPLES-1];
    last = 0;
    for (int n = 0; n < SAMPLES; n++)
      if (trace[n] - vtune_final > 5e-3 || vtune_final - trace[n] > 5e-3) last = n + 1;
    settle_s = last * 10e-9;
    lock = dut.lock_point();
    check("lock_vtune_v", vtune_final, lock, LOCK_MV * 1e-3);

    // slewing at the up current until the amplifier leaves its limit, then one pole
    rate_up = dut.amp_up / dut.hold;
    slope = (dut.lookup(lock + 1e-3, 6) - dut.lookup(lock - 1e-3, 6)) / 2e-3 * dut.v12 * dut.rs;
    tau = dut.hold / (dut.amp_gm * slope);
    linear = dut.amp_up / dut.amp_gm / slope;
    if (linear > lock) linear = lock;
    error_start = linear > 5e-3 ? linear : 5e-3;
    estimate = (lock - linear) / rate_up + tau * $ln(error_start / 5e-3);
    check("settle_s", settle_s, estimate, SETTLE_SHARE * estimate);
  endtask

  // MULTITONE
  // tones at whole multiples of 1/window with spread phases, read by a DFT over the window
  real in_cos [1:TONES], in_sin [1:TONES], out_cos [1:TONES], out_sin [1:TONES];
  real phasor_cos [1:TONES], phasor_sin [1:TONES], rotate_cos [1:TONES], rotate_sin [1:TONES];
  real tone_cos [1:TONES], tone_sin [1:TONES];
  real gain_db [1:TONES], phase [1:TONES], delay [1:TONES];
  real fc_mhz, gd_variation_pct, passband_db;

  function automatic real tone_phase(input int k);
    return PI * k * k / TONES;
  endfunction

  // through (-1, a), (0, b), (1, c)
  function automatic real parabola(input real a, input real b, input real c, input real x);
    return b + x * (c - a) / 2 + x * x * (a + c - 2 * b) / 2;
  endfunction

  task automatic multitone(input logic high, input real grid, input string name);
    real window, t, x, amplitude, f, predicted_re, predicted_im, predicted_db, predicted_phase;
    real gain_edge, f_low, f_high, fc_predicted, dc_db, delay_min, delay_max, delay_dc, turn;
    int settle, steps, k, found;
    range_high = high;
    window = 1.0 / grid;
    amplitude = 1e-3;
    for (k = 1; k <= TONES; k++) begin
      in_cos[k] = 0; in_sin[k] = 0; out_cos[k] = 0; out_sin[k] = 0;
    end

    // 0.5 us to settle, then one window to read; each tone is a phasor turned once a step
    for (k = 1; k <= TONES; k++) begin
      rotate_cos[k] = $cos(2 * PI * k * grid * STEP);
      rotate_sin[k] = $sin(2 * PI * k * grid * STEP);
      phasor_cos[k] = 1;
      phasor_sin[k] = 0;
      tone_cos[k] = $cos(tone_phase(k));
      tone_sin[k] = $sin(tone_phase(k));
    end
    settle = int'(0.5e-6 / STEP);
    steps = settle + int'(window / STEP);
    for (int n = 0; n < steps; n++) begin
      x = 0;
      for (k = 1; k <= TONES; k++)
        x += amplitude * (phasor_cos[k] * tone_cos[k] - phasor_sin[k] * tone_sin[k]);
      vin = x;
      run(STEP);
      if (n >= settle)
        for (k = 1; k <= TONES; k++) begin
          in_cos[k] += x * phasor_cos[k];
          in_sin[k] += x * phasor_sin[k];
          out_cos[k] += vout * phasor_cos[k];
          out_sin[k] += vout * phasor_sin[k];
        end
      for (k = 1; k <= TONES; k++) begin
        t = phasor_cos[k] * rotate_cos[k] - phasor_sin[k] * rotate_sin[k];
        phasor_sin[k] = phasor_sin[k] * rotate_cos[k] + phasor_cos[k] * rotate_sin[k];
        phasor_cos[k] = t;
      end
    end
    vin = 0;

    // gain, phase and group delay of each tone
    for (k = 1; k <= TONES; k++) begin
      gain_db[k] = 10 * $log10((out_cos[k] ** 2 + out_sin[k] ** 2) / (in_cos[k] ** 2 + in_sin[k] ** 2));
      phase[k] = $atan2(-out_sin[k], out_cos[k]) - $atan2(-in_sin[k], in_cos[k]);
      if (k > 1) begin
        turn = phase[k] - phase[k-1];
        while (turn > PI) begin phase[k] -= 2 * PI; turn -= 2 * PI; end
        while (turn < -PI) begin phase[k] += 2 * PI; turn += 2 * PI; end
      end
    end
    for (k = 1; k <= TONES; k++)
      delay[k] = k == 1 ? -phase[1] / (2 * PI * grid) : -(phase[k] - phase[k-1]) / (2 * PI * grid);

    // cutoff where the gain falls 3 dB below the lowest tone, on a parabola through three tones
    dc_db = gain_db[1];
    gain_edge = dc_db - 3;
    found = 0;
    for (k = 2; k <= TONES && found == 0; k++)
      if (gain_db[k] < gain_edge) found = k;
    if (found == 0 || found == TONES) begin
      $display("%s: no tone fell 3 dB below the lowest, or the last did", name);
      fc_mhz = 0;
      failures++;
    end else begin
      f_low = found - 1;
      f_high = found;
      for (int n = 0; n < 50; n++) begin
        f = (f_low + f_high) / 2;
        if (parabola(gain_db[found-1], gain_db[found], gain_db[found+1], f - found) > gain_edge) f_low = f;
        else f_high = f;
      end
      fc_mhz = (f_low + f_high) / 2 * grid / 1e6;
    end

    // group delay variation between the lowest tone pair and the cutoff
    delay_dc = delay[2];
    delay_min = delay_dc;
    delay_max = delay_dc;
    for (k = 2; k <= TONES && k * grid <= fc_mhz * 1e6; k++) begin
      if (delay[k] < delay_min) delay_min = delay[k];
      if (delay[k] > delay_max) delay_max = delay[k];
    end
    gd_variation_pct = 100 * (delay_max - delay_min) / delay_dc;
    passband_db = dc_db;

    // the same equations solved in frequency
    for (k = 1; k <= TONES; k += 4) begin
      f = k * grid;
      dut.response(f, vtunec, high, predicted_re, predicted_im);
      predicted_db = 10 * $log10(predicted_re ** 2 + predicted_im ** 2);
      predicted_phase = $atan2(predicted_im, predicted_re);
      turn = phase[k] - predicted_phase;
      while (turn > PI) turn -= 2 * PI;
      while (turn < -PI) turn += 2 * PI;
      check($sformatf("%s_gain_db_%0d", name, k), gain_db[k], predicted_db, RESPONSE_DB);
      check($sformatf("%s_phase_deg_%0d", name, k), turn * 180 / PI, 0, PHASE_DEG);
    end
    dut.response(1.0, vtunec, high, predicted_re, predicted_im);
    check($sformatf("%s_passband_db", name), passband_db, 10 * $log10(predicted_re ** 2 + predicted_im ** 2),
          RESPONSE_DB);
    f_low = grid;
    f_high = TONES * grid;
    for (int n = 0; n < 50; n++) begin
      f = (f_low + f_high) / 2;
      dut.response(f, vtunec, high, predicted_re, predicted_im);
      if (10 * $log10(predicted_re ** 2 + predicted_im ** 2) > gain_edge) f_low = f;
      else f_high = f;
    end
    fc_predicted = (f_low + f_high) / 2 / 1e6;
    check($sformatf("%s_fc_mhz", name), fc_mhz, fc_predicted, CUTOFF_PCT / 100 * fc_predicted);
  endtask

  // RUN
  real fc_low_mhz, fc_high_mhz, gd_low_pct, gd_high_pct, passband_low_db, passband_high_db;
  real offset_predicted;

  initial begin
    run(0.2e-6);
    startup();
    offset_running = 0;

    multitone(1'b0, 0.5e6, "low");
    fc_low_mhz = fc_mhz;
    gd_low_pct = gd_variation_pct;
    passband_low_db = passband_db;
    multitone(1'b1, 1e6, "high");
    fc_high_mhz = fc_mhz;
    gd_high_pct = gd_variation_pct;
    passband_high_db = passband_db;

    offset_predicted = offset_dut.output_offset(vtunec_offset);
    check("offset_v", vout_offset, offset_predicted,
          OFFSET_SHARE * (offset_predicted < 0 ? -offset_predicted : offset_predicted) + 1e-6);

    $display("vtune_v = %.6f", vtune_final);
    $display("vtune_predicted_v = %.6f", dut.lock_point());
    $display("settle_us = %.4f", settle_s * 1e6);
    $display("fc_low_mhz = %.5f", fc_low_mhz);
    $display("fc_high_mhz = %.5f", fc_high_mhz);
    $display("passband_low_db = %.5f", passband_low_db);
    $display("passband_high_db = %.5f", passband_high_db);
    $display("gd_variation_low_pct = %.4f", gd_low_pct);
    $display("gd_variation_high_pct = %.4f", gd_high_pct);
    $display("offset_test_mv = %.5f", vout_offset * 1e3);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
