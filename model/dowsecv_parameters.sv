`timescale 1s/1fs

package dowsecv_parameters;

  localparam int COUNT = 99;

  // the python runner reads the same list
  string names [COUNT] =
`include "parameter_names.svh"
  ;

  function automatic int index(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic string named_file(input string plusarg, input string what);
    string file;
    if (!$value$plusargs({plusarg, "=%s"}, file))
      $fatal(1, "no %s file, +%s=FILE is missing", what, plusarg);
    return file;
  endfunction

  function automatic int opened(input string file, input string what);
    int fd;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s file %s", what, file);
    return fd;
  endfunction

  function automatic string without_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

endpackage
