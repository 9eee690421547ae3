`timescale 1s/1fs

// stands in for dowsecv_model: a model whose output never leaves x, which a real shows as nan
module dowsecv_model #(
  parameter string PLUSARG = "parameters"
) (
  input logic clk,
  input logic [5:0] offset,
  input logic [4:0] gain,
  input logic self_test, self_test_down,
  input real c_top, c_bot,
  output real out,
  output wire reset, clamp, hold, transfer,
  output real mass,
  output real top_start, top_target, top_tau, top_since,
  output real bot_start, bot_target, bot_tau, bot_since
);

  assign out = $bitstoreal(64'bx);
  assign reset = 1'bx;
  assign clamp = 1'bx;
  assign hold = ~clk;
  assign transfer = 1'bx;
  assign mass = 2.5;

endmodule
