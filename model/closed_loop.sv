`timescale 1s/1fs

module closed_loop;

  localparam real TWO_PI = 6.283185307179586;
  localparam real ADC_RANGE = 5.0;
  localparam int ADC_BITS = 16;
  localparam real ADC_CAPTURE = 1e-6;
  localparam real ADC_READY = 4e-6;
  localparam real READ_DELAY = 200e-9;

  // run settings, all given on the command line
  int periods, gain_code, offset_code, closed, seed;
  real period, low_time, c0, imbalance, d0, proof_mass, resonance, quality, standard_gravity;
  real static_g, sine_g, sine_hz, pulse_start, pulse_length, pulse_g, readout_noise, brownian_g;

  task automatic need_real(input string name, output real value);
    string format;
    format = {name, "=%g"};
    if (!$value$plusargs(format, value))
      $fatal(1, "closed loop: +%s is missing", name);
  endtask

  task automatic need_int(input string name, output int value);
    string format;
    format = {name, "=%d"};
    if (!$value$plusargs(format, value))
      $fatal(1, "closed loop: +%s is missing", name);
  endtask

  initial begin
    need_int("periods", periods);
    need_int("gain", gain_code);
    need_int("offset", offset_code);
    need_int("closed", closed);
    need_int("seed", seed);
    need_real("period", period);
    need_real("low_time", low_time);
    need_real("c0", c0);
    need_real("imbalance", imbalance);
    need_real("d0", d0);
    need_real("proof_mass", proof_mass);
    need_real("resonance", resonance);
    need_real("quality", quality);
    need_real("standard_gravity", standard_gravity);
    need_real("static", static_g);
    need_real("sine", sine_g);
    need_real("sine_hz", sine_hz);
    need_real("pulse_start", pulse_start);
    need_real("pulse_length", pulse_length);
    need_real("pulse", pulse_g);
    need_real("readout_noise", readout_noise);
    need_real("brownian", brownian_g);
    if (periods < 1 || gain_code < 0 || gain_code > 31 || offset_code < -31 || offset_code > 31)
      $fatal(1, "closed loop: periods, gain or offset out of range");
    if (!(low_time > 0 && period > low_time && readout_noise >= 0 && brownian_g >= 0))
      $fatal(1, "closed loop: needs 0 < low_time < period and noise levels of at least 0");
  end

  // macro
  logic clk = 1'b1;
  logic self_test, self_test_down, macro_self_test, macro_self_test_down;
  real c_top, c_bot, out, mass, impulse;
  real top_start, top_target, top_tau, top_since, bot_start, bot_target, bot_tau, bot_since;
  wire reset_phase, clamp, hold, transfer;
  logic [5:0] offset;
  logic [4:0] gain;

  assign offset = offset_code < 0 ? {1'b1, 5'(-offset_code)} : {1'b0, 5'(offset_code)};
  assign gain = 5'(gain_code);
  assign macro_self_test = closed != 0 && self_test;
  assign macro_self_test_down = closed != 0 && self_test_down;

  dowsecv_model model (
    .clk, .offset, .gain, .self_test(macro_self_test), .self_test_down(macro_self_test_down), .c_top, .c_bot,
    .out, .reset(reset_phase), .clamp, .hold, .transfer, .mass, .top_start, .top_target, .top_tau,
    .top_since, .bot_start, .bot_target, .bot_tau, .bot_since
  );

  // sensor that moves
  real acceleration = 0.0;
  real brownian_now = 0.0;

  sensor bench_sensor (
    .moving(1'b1), .c0, .imbalance, .d0, .proof_mass, .resonance, .quality, .standard_gravity,
    .acceleration, .deflection_step(0.0), .mass, .top_start, .top_target, .top_tau, .top_since,
    .bot_start, .bot_target, .bot_tau, .bot_since, .phases({reset_phase, clamp, hold, transfer}),
    .c_top, .c_bot, .displacement(), .impulse
  );

  function automatic real input_g(input real at);
    real value;
    value = static_g + sine_g * $sin(TWO_PI * sine_hz * at) + brownian_now;
    if (at >= pulse_start && at < pulse_start + pulse_length)
      value += pulse_g;
    return value;
  endfunction

  // normal deviates from seeded integer draws
  localparam int DEVIATE_SCALE = 1000000;
  int readout_seed, brownian_seed;

  // bench adc: ideal quantiser over 0 to 5 V, ready strobe 4 us after clk rises
  logic ready = 1'b0;
  logic reset = 1'b0;
  logic enable = 1'b0;
  logic [ADC_BITS-1:0] code = '0;
  logic signed [19:0] word;
  logic word_valid, overload;
  logic [21:0] set_point;

  dowsecv_loop loop (
    .ready, .reset, .enable, .code, .self_test, .self_test_down, .word, .word_valid, .set_point, .overload
  );

  function automatic logic [ADC_BITS-1:0] quantise(input real volts);
    real scaled;
    scaled = $floor(volts / ADC_RANGE * 2.0 ** ADC_BITS);
    if (scaled < 0)
      return '0;
    if (scaled > 2.0 ** ADC_BITS - 1)
      return '1;
    return ADC_BITS'($rtoi(scaled));
  endfunction

  // the window of a period comes from the pins taken at the clk fall before it
  logic window_on = 1'b0, window_down = 1'b0;
  real impulse_last = 0.0;

  initial begin
    #0;
    readout_seed = seed;
    brownian_seed = seed + 7919;
    reset = 1'b1;
    #(1e-6) reset = 1'b0;
    enable = 1'b1;

    for (int n = 1; n <= periods; n++) begin
      brownian_now = brownian_g * $dist_normal(brownian_seed, 0, DEVIATE_SCALE) / DEVIATE_SCALE;
      acceleration = input_g($realtime);

      #((n - 1) * period + (period - low_time) - $realtime) clk = 1'b0;
      acceleration = input_g($realtime);
      #(READ_DELAY);
      $display("@@period %0d %0d %0d %0d %0d %0d %0d %.9e %0d %0d", n, code, self_test, self_test_down,
               word_valid, word, set_point, impulse - impulse_last, window_on, window_down);
      impulse_last = impulse;
      window_on = macro_self_test;
      window_down = macro_self_test_down;

      #(n * period - $realtime) clk = 1'b1;
      #(ADC_CAPTURE);
      code = quantise(out + readout_noise * $dist_normal(readout_seed, 0, DEVIATE_SCALE) / DEVIATE_SCALE);
      #(ADC_READY - ADC_CAPTURE) ready = 1'b1;
      #(period / 8) ready = 1'b0;
    end
    $display("@@done");
    $finish;
  end

endmodule
