`timescale 1s/1fs

module excitation (
  input logic transfer,
  input logic sign,
  input real vp, vn,
  output real top, bot, trim
);

  assign top = transfer ? vn : vp;
  assign bot = transfer ? vp : vn;

  // offset[5] set: the trim follows bot and subtracts from C_T - C_B
  assign trim = sign ? bot : top;

endmodule
