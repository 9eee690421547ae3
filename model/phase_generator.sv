`timescale 1s/1fs

module phase_generator (
  input logic clk,
  input real t_reset_open, t_settle, t_swap,
  input real t_hold_open, t_return, t_reset_close, t_drain,
  output logic reset = 1'b1,
  output logic clamp = 1'b1,
  output logic hold = 1'b1,
  output logic transfer = 1'b0
);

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

endmodule
