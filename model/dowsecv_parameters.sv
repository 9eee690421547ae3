`timescale 1s/1fs

package dowsecv_parameters;

  localparam int COUNT = 85;

  // the python runner reads the same list
  string names [COUNT] =
`include "parameter_names.svh"
  ;

  function automatic int index(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

endpackage
