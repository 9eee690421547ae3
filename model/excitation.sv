`timescale 1s/1fs

// Each plate's drive is published as an exponential segment: from start at since toward target
// with time constant tau, where tau = 0 is a step and a floating plate has start = target.
module excitation (
  input logic transfer,
  input logic sign,
  input logic top_release, top_pull, top_return,
  input logic bot_release, bot_pull, bot_return,
  input real vp, vn,
  input real tau_top_pull, tau_top_return, tau_bot_pull, tau_bot_return,
  output real top, bot, trim,
  output real top_start = 0.0, top_target = 0.0, top_tau = 0.0, top_since = 0.0,
  output real bot_start = 0.0, bot_target = 0.0, bot_tau = 0.0, bot_since = 0.0
);

  // levels of the charge transfer; the self-test moves a plate only while the reset holds the mass
  assign top = transfer ? vn : vp;
  assign bot = transfer ? vp : vn;

  // offset[5] set: the trim follows bot and subtracts from C_T - C_B
  assign trim = sign ? bot : top;

  function automatic real level(input real start, target, tau, since);
    if (tau > 0.0)
      return target + (start - target) * $exp(-($realtime - since) / tau);
    return target;
  endfunction

  // top plate: pulled to vss, returned to vp
  always @(transfer, top_release, top_pull, top_return, vp, vn) begin : top_drive
    real now_level;
    now_level = level(top_start, top_target, top_tau, top_since);
    top_since = $realtime;
    top_start = now_level;
    if (top_pull) begin
      top_target = 0.0;
      top_tau = tau_top_pull;
    end else if (top_return) begin
      top_target = vp;
      top_tau = tau_top_return;
    end else if (top_release) begin
      top_target = now_level;
      top_tau = 0.0;
    end else begin
      top_target = transfer ? vn : vp;
      top_start = top_target;
      top_tau = 0.0;
    end
  end

  // bottom plate: pulled to vss, returned to vn
  always @(transfer, bot_release, bot_pull, bot_return, vp, vn) begin : bot_drive
    real now_level;
    now_level = level(bot_start, bot_target, bot_tau, bot_since);
    bot_since = $realtime;
    bot_start = now_level;
    if (bot_pull) begin
      bot_target = 0.0;
      bot_tau = tau_bot_pull;
    end else if (bot_return) begin
      bot_target = vn;
      bot_tau = tau_bot_return;
    end else if (bot_release) begin
      bot_target = now_level;
      bot_tau = 0.0;
    end else begin
      bot_target = transfer ? vp : vn;
      bot_start = bot_target;
      bot_tau = 0.0;
    end
  end

endmodule
