`timescale 1s/1fs

module phase_generator (
  input logic clk,
  input logic self_test, self_test_down,
  input real t_reset_open, t_settle, t_swap,
  input real t_hold_open, t_return, t_reset_close, t_drain,
  input real t_top_release, t_top_pull, t_top_pull_end, t_top_return, t_top_restore,
  input real t_bot_release, t_bot_pull, t_bot_pull_end, t_bot_return, t_bot_restore,
  output logic reset = 1'b1,
  output logic clamp = 1'b1,
  output logic hold = 1'b1,
  output logic transfer = 1'b0,
  output logic top_release = 1'b0,
  output logic top_pull = 1'b0,
  output logic top_return = 1'b0,
  output logic bot_release = 1'b0,
  output logic bot_pull = 1'b0,
  output logic bot_return = 1'b0
);

  // self-test mode of the next window
  logic up = 1'b0;
  logic down = 1'b0;
  realtime rose_at = 0.0;

  // transfer half
  always @(negedge clk) begin
    reset <= #(t_reset_open) 1'b0;
    clamp <= #(t_settle) 1'b0;
    transfer <= #(t_swap) 1'b1;
  end

  // reset half
  always @(posedge clk) begin
    hold <= #(t_hold_open) 1'b0;
    transfer <= #(t_return) 1'b0;
    reset <= #(t_reset_close) 1'b1;
    clamp <= #(t_reset_close) 1'b1;
    hold <= #(t_drain) 1'b1;
  end

  // force window
  always @(posedge clk) begin
    rose_at = $realtime;
    if (up) begin
      top_release <= #(t_top_release) 1'b1;
      top_pull <= #(t_top_pull) 1'b1;
      top_pull <= #(t_top_pull_end) 1'b0;
      top_return <= #(t_top_return) 1'b1;
    end
    if (down) begin
      bot_release <= #(t_bot_release) 1'b1;
      bot_pull <= #(t_bot_pull) 1'b1;
      bot_pull <= #(t_bot_pull_end) 1'b0;
      bot_return <= #(t_bot_return) 1'b1;
    end
  end

  // The window is made from clk rising and ended from clk falling, so a window whose return would
  // start after clk falls would never end; such a clock is refused.
  always @(negedge clk) begin
    if ((up && $realtime - rose_at <= t_top_return) || (down && $realtime - rose_at <= t_bot_return))
      $fatal(1, "clk falls at %.9e s before the self-test window has returned its plate", $realtime);
    top_release <= #(t_top_restore) 1'b0;
    top_return <= #(t_top_restore) 1'b0;
    bot_release <= #(t_bot_restore) 1'b0;
    bot_return <= #(t_bot_restore) 1'b0;
    if ((self_test ^ self_test_down) === 1'bx)
      $fatal(1, "the self-test pins are unknown at clk falling, %.9e s", $realtime);
    up = self_test && !self_test_down;
    down = self_test && self_test_down;
  end

endmodule
