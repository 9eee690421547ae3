module decimator #(
  parameter int WIDTH = 20,
  parameter int RATIO = 32,
  parameter int LEVEL = 8
) (
  input  logic clk,
  input  logic reset,
  input  logic run,
  input  logic down,
  output logic signed [WIDTH-1:0] word,
  output logic valid
);

  // sinc3: integrators at the period rate, combs at the word rate; wrapping is exact for the
  // combs' differences as long as a word fits in WIDTH
  typedef logic signed [WIDTH-1:0] sum_t;
  sum_t sample, first, second, third, first_next, second_next, third_next;
  sum_t third_last, comb_first, comb_first_last, comb_second, comb_second_last;
  logic [$clog2(RATIO)-1:0] count;

  assign sample = down ? sum_t'(LEVEL) : -sum_t'(LEVEL);
  assign first_next = first + sample;
  assign second_next = second + first_next;
  assign third_next = third + second_next;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      {first, second, third} <= '0;
      {third_last, comb_first_last, comb_second_last} <= '0;
      count <= '0;
      word <= '0;
      valid <= 1'b0;
    end else if (!run) begin
      {first, second, third} <= '0;
      {third_last, comb_first_last, comb_second_last} <= '0;
      count <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      first <= first_next;
      second <= second_next;
      third <= third_next;
      count <= count + 1'b1;
      valid <= count == '1;
      if (count == '1) begin
        third_last <= third;
        comb_first_last <= comb_first;
        comb_second_last <= comb_second;
        word <= comb_second - comb_second_last;
      end
    end

  assign comb_first = third - third_last;
  assign comb_second = comb_first - comb_first_last;

endmodule
