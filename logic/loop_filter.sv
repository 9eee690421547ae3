module loop_filter #(
  parameter int ERROR_WIDTH = 24,
  parameter int STATE_WIDTH = 28,
  parameter int FIRST_LIMIT = 2 ** 17,
  parameter int SECOND_LIMIT = 2 ** 20,
  parameter int THIRD_LIMIT = 2 ** 24,
  parameter int SECOND_SHIFT = 3,
  parameter int THIRD_SHIFT = 8,
  parameter int PROPORTIONAL_SHIFT = 1,
  parameter int DERIVATIVE_SHIFT = 2,
  parameter int OVERLOAD_PERIODS = 64
) (
  input  logic clk,
  input  logic reset,
  input  logic run,
  input  logic signed [ERROR_WIDTH-1:0] error,
  output logic down,
  output logic overload
);

  typedef logic signed [STATE_WIDTH-1:0] state_t;

  // each integrator is stored only as wide as its limit
  localparam int FIRST_WIDTH = $clog2(FIRST_LIMIT) + 2;
  localparam int SECOND_WIDTH = $clog2(SECOND_LIMIT) + 2;
  localparam int THIRD_WIDTH = $clog2(THIRD_LIMIT) + 2;

  logic signed [FIRST_WIDTH-1:0] first;
  logic signed [SECOND_WIDTH-1:0] second;
  logic signed [THIRD_WIDTH-1:0] third;
  logic signed [ERROR_WIDTH-1:0] last_error;
  state_t first_next, second_next, third_next, extended, filtered;

  function automatic state_t saturate(input state_t value, input state_t limit);
    if (value > limit)
      return limit;
    if (value < -limit)
      return -limit;
    return value;
  endfunction

  // three saturating integrators with proportional and derivative lead
  always_comb begin
    extended = state_t'(error);
    first_next = saturate(state_t'(first) + extended, state_t'(FIRST_LIMIT));
    second_next = saturate(state_t'(second) + first_next, state_t'(SECOND_LIMIT));
    third_next = saturate(state_t'(third) + second_next, state_t'(THIRD_LIMIT));
    filtered = (third_next >>> THIRD_SHIFT) + (second_next >>> SECOND_SHIFT) + first_next
               + (extended <<< PROPORTIONAL_SHIFT) + ((extended - state_t'(last_error)) <<< DERIVATIVE_SHIFT);
  end

  // a code above the set-point pulls the mass toward the bottom plate
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      first <= '0;
      second <= '0;
      third <= '0;
      last_error <= '0;
      down <= 1'b0;
    end else if (!run) begin
      first <= '0;
      second <= '0;
      third <= '0;
      last_error <= '0;
      down <= 1'b0;
    end else begin
      first <= FIRST_WIDTH'(first_next);
      second <= SECOND_WIDTH'(second_next);
      third <= THIRD_WIDTH'(third_next);
      last_error <= error;
      down <= filtered > 0;
    end

  // overload: one direction for longer than the loop settles
  localparam int COUNT_WIDTH = $clog2(OVERLOAD_PERIODS + 1);
  logic [COUNT_WIDTH-1:0] same;
  logic last_down;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      same <= '0;
      last_down <= 1'b0;
    end else if (!run) begin
      same <= '0;
      last_down <= 1'b0;
    end else begin
      last_down <= down;
      if (down != last_down)
        same <= COUNT_WIDTH'(1);
      else if (same < COUNT_WIDTH'(OVERLOAD_PERIODS))
        same <= same + 1'b1;
    end

  assign overload = same >= COUNT_WIDTH'(OVERLOAD_PERIODS);

endmodule
