`timescale 1s/1fs

module ota (
  input logic reset, clamp, hold, transfer,
  input real top, bot, trim,
  input real c_top, c_bot, c_ofs, c_f, c_array_total, c_pad_mass, c_ota_in,
  input real a0, gbw, vcom,
  output real out
);

  localparam real TWO_PI = 6.283185307179586;

  // charge at the reset opening, settling error
  real reference = 0.0;
  real error = 0.0;
  real tau = 1.0;
  realtime since = 0.0;
  real top_was, bot_was, trim_was;
  logic reset_was = 1'b1;

  function real charge(input real top_level, bot_level, trim_level);
    return (top_level - vcom) * c_top + (bot_level - vcom) * c_bot + (trim_level - vcom) * c_ofs;
  endfunction

  // The sensor is taken as quasi-static, so only the plate swaps and the reset switch start a
  // settling transient. The output is also brought up to date where the sample-and-hold reads it.
  always @(reset, transfer, negedge clamp, negedge hold) begin : update
    realtime now;
    real c_rest, beta, volts_per_coulomb, level, target;

    now = $realtime;
    c_rest = c_top + c_bot + c_pad_mass + c_array_total - c_f + c_ota_in;
    beta = c_f / (c_f + c_rest);
    volts_per_coulomb = 1.0 / c_f / (1.0 + 1.0 / (a0 * beta));

    level = error * $exp(-(now - since) / tau);
    if (reset_was)
      level += vcom;
    else
      level += vcom - (charge(top_was, bot_was, trim_was) - reference) * volts_per_coulomb;

    if (reset) begin
      target = vcom;
      tau = 1.0 / (TWO_PI * gbw);
    end else begin
      if (reset_was)
        reference = charge(top, bot, trim);
      target = vcom - (charge(top, bot, trim) - reference) * volts_per_coulomb;
      tau = 1.0 / (TWO_PI * gbw * beta);
    end

    error = level - target;
    since = now;
    out = level;
    top_was = top;
    bot_was = bot;
    trim_was = trim;
    reset_was = reset;
  end

endmodule
