module dowsecv_loop #(
  parameter int CODE_WIDTH = 16,
  parameter int FRACTION = 6,
  parameter int PRELOAD_PERIODS = 32,
  parameter int WORD_WIDTH = 20
) (
  input  logic ready,
  input  logic reset,
  input  logic enable,
  input  logic [CODE_WIDTH-1:0] code,
  output logic self_test,
  output logic self_test_down,
  output logic signed [WORD_WIDTH-1:0] word,
  output logic word_valid,
  output logic [CODE_WIDTH+FRACTION-1:0] set_point,
  output logic overload
);

  localparam int ERROR_WIDTH = CODE_WIDTH + FRACTION + 2;

  // sequence: open-loop periods for the preload, then closed
  logic [$clog2(PRELOAD_PERIODS)-1:0] count;
  logic closed, preload, load;

  assign preload = enable && !closed;
  assign load = preload && count == '1;

  always_ff @(posedge ready or posedge reset)
    if (reset) begin
      count <= '0;
      closed <= 1'b0;
    end else if (!enable) begin
      count <= '0;
      closed <= 1'b0;
    end else if (preload) begin
      count <= count + 1'b1;
      closed <= load;
    end

  logic signed [ERROR_WIDTH-1:0] error;
  assign error = $signed({2'b00, code, FRACTION'(0)}) - $signed({2'b00, set_point});

  // the filter runs from the first closed period, the set-point and the decimator from its first
  // decision; enable low stops all three at the strobe that sees it
  logic running, deciding;
  assign running = enable && closed;
  assign deciding = enable && self_test;

  loop_filter #(.ERROR_WIDTH(ERROR_WIDTH)) filter (
    .clk(ready), .reset, .run(running), .error, .down(self_test_down), .overload
  );

  set_point #(.CODE_WIDTH(CODE_WIDTH), .FRACTION(FRACTION), .PRELOAD_PERIODS(PRELOAD_PERIODS)) slow (
    .clk(ready), .reset, .clear(!enable), .preload, .load, .walk(deciding), .code, .down(self_test_down), .overload,
    .value(set_point)
  );

  decimator #(.WIDTH(WORD_WIDTH)) sinc3 (
    .clk(ready), .reset, .run(deciding), .down(self_test_down), .word, .valid(word_valid)
  );

  always_ff @(posedge ready or posedge reset)
    if (reset)
      self_test <= 1'b0;
    else
      self_test <= running;

endmodule
