`timescale 1s/1fs

module cap_array (
  input logic [4:0] gain,
  input logic [4:0] offset,
  input real c_f_code [0:31],
  input real c_ofs_code [0:31],
  input real c_array_total,
  output real c_f, c_ofs, c_total
);

  assign c_f = c_f_code[gain];
  assign c_ofs = c_ofs_code[offset];

  // every gain plate and offset unit sits on the summing node whatever its code
  assign c_total = c_array_total;

endmodule
