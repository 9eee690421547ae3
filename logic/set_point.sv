module set_point #(
  parameter int CODE_WIDTH = 16,
  parameter int FRACTION = 6,
  parameter int PRELOAD_PERIODS = 32,
  parameter int STEP = 1,
  parameter int FREEZE_PERIODS = 63
) (
  input  logic clk,
  input  logic reset,
  input  logic clear,
  input  logic preload,
  input  logic load,
  input  logic walk,
  input  logic [CODE_WIDTH-1:0] code,
  input  logic down,
  input  logic overload,
  output logic [CODE_WIDTH+FRACTION-1:0] value
);

  localparam int WIDTH = CODE_WIDTH + FRACTION;
  localparam int SUM_WIDTH = CODE_WIDTH + $clog2(PRELOAD_PERIODS);
  localparam logic [WIDTH-1:0] TOP = '1;

  // preload: the mean code of the open-loop periods
  logic [SUM_WIDTH-1:0] sum;
  logic [WIDTH-1:0] mean;

  always_ff @(posedge clk or posedge reset)
    if (reset)
      sum <= '0;
    else if (preload)
      sum <= sum + SUM_WIDTH'(code);
    else
      sum <= '0;

  assign mean = WIDTH'({sum + SUM_WIDTH'(code), FRACTION'(0)} >> $clog2(PRELOAD_PERIODS));

  // frozen while overloaded and for FREEZE_PERIODS after
  localparam int FREEZE_WIDTH = $clog2(FREEZE_PERIODS + 1);
  logic [FREEZE_WIDTH-1:0] hold;
  logic frozen;

  always_ff @(posedge clk or posedge reset)
    if (reset)
      hold <= '0;
    else if (!walk)
      hold <= '0;
    else if (overload)
      hold <= FREEZE_WIDTH'(FREEZE_PERIODS);
    else if (hold != '0)
      hold <= hold - 1'b1;

  assign frozen = overload || hold != '0;

  // slow integrator of the decisions
  always_ff @(posedge clk or posedge reset)
    if (reset)
      value <= '0;
    else if (clear)
      value <= '0;
    else if (load)
      value <= mean;
    else if (walk && !frozen) begin
      if (down && value <= TOP - WIDTH'(STEP))
        value <= value + WIDTH'(STEP);
      else if (!down && value >= WIDTH'(STEP))
        value <= value - WIDTH'(STEP);
    end

endmodule
