`timescale 1s/1fs

module run;

  logic clk = 1'b1;
  logic [5:0] offset = 6'd0;
  logic [4:0] gain = 5'd0;
  real c_top, c_bot, out;
  wire reset, clamp, hold, transfer;

  dowsecv_model model (.clk, .offset, .gain, .c_top, .c_bot, .out, .reset, .clamp, .hold, .transfer);

  localparam real TWO_PI = 6.283185307179586;

  real period, low_time, c0, imbalance;
  int periods;
  real step_time [$];
  real step_deflection [$];
  real amplitude, frequency;
  bit sine = 1'b0;

  string settings [7] = '{"gain", "offset", "period", "low_time", "periods", "c0", "imbalance"};

  function automatic bit whole(input real number, input real low, input real high);
    return number == $rtoi(number) && number >= low && number <= high;
  endfunction

  task automatic read_stimulus();
    string file, line, word, extra;
    int fd, status, line_number, numbers, position;
    real first, second;
    bit seen [7];

    file = dowsecv_parameters::named_file("stimulus", "stimulus");
    fd = dowsecv_parameters::opened(file, "stimulus");

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      line = dowsecv_parameters::without_comment(line);
      word = "";
      status = $sscanf(line, "%s %g %g %s", word, first, second, extra);
      if (status <= 0 || word == "")
        continue;

      numbers = (word == "step" || word == "sine") ? 2 : 1;
      if (status != numbers + 1)
        $fatal(1, "%s line %0d: %s takes %0d number(s)", file, line_number, word, numbers);
      position = -1;
      foreach (settings[i])
        if (settings[i] == word) position = i;
      if (position >= 0 && seen[position] || word == "sine" && sine)
        $fatal(1, "%s line %0d: %s is repeated", file, line_number, word);
      if (position >= 0)
        seen[position] = 1'b1;

      if (word == "gain") begin
        if (!whole(first, 0, 31))
          $fatal(1, "%s line %0d: gain must be a code from 0 to 31", file, line_number);
        gain = $rtoi(first);
      end else if (word == "offset") begin
        if (!whole(first, -31, 31))
          $fatal(1, "%s line %0d: offset must be a code from -31 to 31", file, line_number);
        offset = first < 0 ? {1'b1, 5'($rtoi(-first))} : {1'b0, 5'($rtoi(first))};
      end else if (word == "periods") begin
        if (!whole(first, 1, 1e9))
          $fatal(1, "%s line %0d: periods must be a positive count", file, line_number);
        periods = $rtoi(first);
      end else if (word == "period") begin
        period = first;
      end else if (word == "low_time") begin
        low_time = first;
      end else if (word == "c0") begin
        c0 = first;
      end else if (word == "imbalance") begin
        imbalance = first;
      end else if (word == "step") begin
        if (step_time.size() > 0 && first <= step_time[$] || first < 0)
          $fatal(1, "%s line %0d: steps must come in time order", file, line_number);
        step_time.push_back(first);
        step_deflection.push_back(second);
      end else if (word == "sine") begin
        sine = 1'b1;
        amplitude = first;
        frequency = second;
      end else begin
        $fatal(1, "%s line %0d: unknown keyword %s", file, line_number, word);
      end
    end
    $fclose(fd);

    foreach (settings[i])
      if (!seen[i])
        $fatal(1, "%s: %s is missing", file, settings[i]);
    if (sine && step_time.size() > 0)
      $fatal(1, "%s: give either steps or a sine, not both", file);
    if (!(low_time > 0 && period > low_time && c0 > 0))
      $fatal(1, "%s: needs 0 < low_time < period and c0 > 0", file);
  endtask

  // parallel plates of c0 with the rest imbalance, moved so that C_T - C_B = imbalance + deflection
  function void place(input real deflection);
    real skew, difference, travel;
    skew = imbalance / c0;
    difference = imbalance + deflection;
    travel = (difference - c0 * skew) / (c0 + $sqrt(c0 * c0 - difference * (c0 * skew - difference)));
    c_top = c0 * (1.0 + skew / 2.0) / (1.0 - travel);
    c_bot = c0 * (1.0 - skew / 2.0) / (1.0 + travel);
  endfunction

  // a sine is brought up to date at every published phase change, where the model reads the sensor
  always @(reset, clamp, hold, transfer)
    if (sine) place(amplitude * $sin(TWO_PI * frequency * $realtime));

  int openings = 0;
  always @(negedge hold) openings++;

  initial begin
    read_stimulus();
    place(0.0);

    fork
      foreach (step_time[i])
        #(step_time[i] - $realtime) place(step_deflection[i]);
    join_none

    // the sample of rising edge n is printed at the next falling edge, long after the hold opened
    for (int n = 1; n <= periods; n++) begin
      #(n * period - low_time - $realtime) clk = 1'b0;
      #(n * period - $realtime) clk = 1'b1;
      #((n + 1) * period - low_time - $realtime);
      if (openings != n)
        $fatal(1, "no sample at the rising edge %0d", n);
      $display("@@sample %0d %.9e %.9e", n, n * period, out);
    end
    $display("@@done");
    $finish;
  end

endmodule
