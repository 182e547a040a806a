// Long records of the rapgmc model: fine-grid response in both ranges and PRBS7 records at each data rate.
`timescale 1ps / 1fs

module rapgmc_records_tb;

  localparam real STEP = 100e-12;
  localparam int STEP_PS = 100;
  localparam real PI = 3.14159265358979;
  localparam int TONES = 150;

  logic tick = 0;
  logic range_high = 0;
  logic enable = 0;
  real vin = 0;
  real vout, vtune, vtunec, lock_error;

  rapgmc_model #(.CHARACTERISATION("parameters.txt"), .STEP(STEP)) dut (
    .tick(tick), .range_high(range_high), .enable(enable), .vin(vin),
    .vout(vout), .vtune(vtune), .vtunec(vtunec), .lock_error(lock_error));

  task automatic run(input real seconds);
    int steps;
    steps = int'(seconds / STEP);
    for (int n = 0; n < steps; n++) begin
      #(STEP_PS / 2) tick = 1;
      #(STEP_PS / 2) tick = 0;
      if (vout != vout || vtune != vtune)
        $fatal(1, "model output not a number");
    end
  endtask

  // RESPONSE
  // a multitone of TONES tones on the grid, read by a DFT over one window after 1 us of settling
  real in_cos [1:TONES], in_sin [1:TONES], out_cos [1:TONES], out_sin [1:TONES];
  real phasor_cos [1:TONES], phasor_sin [1:TONES], rotate_cos [1:TONES], rotate_sin [1:TONES];
  real tone_cos [1:TONES], tone_sin [1:TONES];

  task automatic response(input logic high, input real grid, input string name);
    int fd, settle, steps;
    real x, t, gain_db, phase;
    range_high = high;
    for (int k = 1; k <= TONES; k++) begin
      in_cos[k] = 0; in_sin[k] = 0; out_cos[k] = 0; out_sin[k] = 0;
      rotate_cos[k] = $cos(2 * PI * k * grid * STEP);
      rotate_sin[k] = $sin(2 * PI * k * grid * STEP);
      phasor_cos[k] = 1;
      phasor_sin[k] = 0;
      tone_cos[k] = $cos(PI * k * k / TONES);
      tone_sin[k] = $sin(PI * k * k / TONES);
    end
    settle = int'(1e-6 / STEP);
    steps = settle + int'(1 / grid / STEP);
    for (int n = 0; n < steps; n++) begin
      x = 0;
      for (int k = 1; k <= TONES; k++) x += 1e-3 * (phasor_cos[k] * tone_cos[k] - phasor_sin[k] * tone_sin[k]);
      vin = x;
      run(STEP);
      if (n >= settle)
        for (int k = 1; k <= TONES; k++) begin
          in_cos[k] += x * phasor_cos[k];
          in_sin[k] += x * phasor_sin[k];
          out_cos[k] += vout * phasor_cos[k];
          out_sin[k] += vout * phasor_sin[k];
        end
      for (int k = 1; k <= TONES; k++) begin
        t = phasor_cos[k] * rotate_cos[k] - phasor_sin[k] * rotate_sin[k];
        phasor_sin[k] = phasor_sin[k] * rotate_cos[k] + phasor_cos[k] * rotate_sin[k];
        phasor_cos[k] = t;
      end
    end
    vin = 0;
    fd = $fopen({"response_", name, ".txt"}, "w");
    $fwrite(fd, "# frequency_hz gain_db phase_rad, %s range, model at vtunec %.6f V\n", name, vtunec);
    for (int k = 1; k <= TONES; k++) begin
      gain_db = 10 * $log10((out_cos[k] ** 2 + out_sin[k] ** 2) / (in_cos[k] ** 2 + in_sin[k] ** 2));
      phase = $atan2(-out_sin[k], out_cos[k]) - $atan2(-in_sin[k], in_cos[k]);
      $fwrite(fd, "%.6e %.6f %.9f\n", k * grid, gain_db, phase);
    end
    $fclose(fd);
  endtask

  // PRBS
  // PRBS7 NRZ of 300 mVpp differential with 2 ns linear edges, the output written every 1 ns
  task automatic prbs(input logic high, input real rate, input int bits, input string name);
    int fd, samples_per_bit;
    logic [6:0] state;
    real level, target, slope, t;
    range_high = high;
    state = 7'h7f;
    level = -0.15;
    samples_per_bit = int'(1 / rate / STEP);
    fd = $fopen({"prbs_", name, ".txt"}, "w");
    $fwrite(fd, "# time_s bit vin_v vout_v, PRBS7 at %.6e bit/s, %s range\n", rate, name);
    slope = 0.3 / 2e-9 * STEP;
    t = 0;
    for (int b = 0; b < bits; b++) begin
      target = state[6] ? 0.15 : -0.15;
      for (int n = 0; n < samples_per_bit; n++) begin
        if (level < target) level = level + slope > target ? target : level + slope;
        if (level > target) level = level - slope < target ? target : level - slope;
        vin = level;
        run(STEP);
        t += STEP;
        if (n % 10 == 0) $fwrite(fd, "%.4e %0d %.6f %.6f\n", t, state[6], vin, vout);
      end
      state = {state[5:0], state[6] ^ state[5]};
    end
    $fclose(fd);
    vin = 0;
  endtask

  initial begin
    run(0.2e-6);
    enable = 1;
    run(8e-6);
    response(1'b0, 0.1e6, "low");
    response(1'b1, 0.2e6, "high");
    prbs(1'b0, 12.5e6, 1016, "low");
    prbs(1'b1, 25e6, 1016, "high");
    $display("records written, vtunec = %.6f V", vtunec);
    $finish;
  end

endmodule
