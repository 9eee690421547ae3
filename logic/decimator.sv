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

  // sinc3 of +-1 in polyphase form: every sample enters the word being built and the two after it,
  // each with its own weight of the 3 RATIO - 2 taps, so three accumulators replace the three
  // integrators and three combs. LEVEL scales the word after.
  localparam int INNER = 3 * $clog2(RATIO) + 2;
  localparam int INDEX = $clog2(RATIO);
  typedef logic signed [INNER-1:0] sum_t;

  function automatic sum_t pairs(input int n);
    return n >= 2 ? sum_t'(n * (n - 1) / 2) : '0;
  endfunction

  // tap of a sample that lies distance strobes before the end of a word, in the word segment
  // words later
  function automatic sum_t tap(input int segment, input int distance);
    case (segment)
      0: return pairs(distance + 2);
      1: return pairs(distance + RATIO + 2) - 3 * pairs(distance + 2);
      default: return pairs(distance + 2 * RATIO + 2) - 3 * pairs(distance + RATIO + 2) + 3 * pairs(distance + 2);
    endcase
  endfunction

  // the sample of the strobe with count at its top opens a word; the word closes before the sample
  // of the next such strobe
  logic [INDEX-1:0] count, distance;
  sum_t weight [3];
  sum_t current, next, last;

  assign distance = INDEX'(RATIO - 2) - count;

  always_comb
    for (int segment = 0; segment < 3; segment++)
      weight[segment] = down ? tap(segment, int'(distance)) : -tap(segment, int'(distance));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      {current, next, last} <= '0;
      count <= '0;
      word <= '0;
      valid <= 1'b0;
    end else if (!run) begin
      {current, next, last} <= '0;
      count <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      count <= count + 1'b1;
      valid <= count == '1;
      if (count == '1) begin
        word <= WIDTH'(current) * WIDTH'(LEVEL);
        current <= next + weight[0];
        next <= last + weight[1];
        last <= weight[2];
      end else begin
        current <= current + weight[0];
        next <= next + weight[1];
        last <= last + weight[2];
      end
    end

endmodule
