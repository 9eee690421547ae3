`timescale 1s/1fs

module run;

  logic clk = 1'b1;
  logic [5:0] offset = 6'd0;
  logic [4:0] gain = 5'd0;
  logic self_test = 1'b0;
  logic self_test_down = 1'b0;
  real c_top, c_bot, out, mass;
  real top_start, top_target, top_tau, top_since, bot_start, bot_target, bot_tau, bot_since;
  wire reset, clamp, hold, transfer;

  dowsecv_model model (
    .clk, .offset, .gain, .self_test, .self_test_down, .c_top, .c_bot, .out, .reset, .clamp, .hold,
    .transfer, .mass, .top_start, .top_target, .top_tau, .top_since, .bot_start, .bot_target, .bot_tau,
    .bot_since
  );

  localparam real TWO_PI = 6.283185307179586;

  real period, low_time, c0, imbalance;
  int periods;
  real step_time [$];
  real step_deflection [$];
  real amplitude, frequency;
  bit sine = 1'b0;
  real mode_time [$];
  real mode [$];
  real push_time [$];
  real push [$];

  // the moving sensor's values, all or none
  real d0 = 0.0, proof_mass = 0.0, resonance = 0.0, quality = 0.0, standard_gravity = 0.0;
  logic moving = 1'b0;
  real deflection = 0.0;
  real acceleration = 0.0;

  sensor bench_sensor (
    .moving, .c0, .imbalance, .d0, .proof_mass, .resonance, .quality, .standard_gravity,
    .acceleration, .deflection_step(deflection), .mass, .top_start, .top_target, .top_tau, .top_since,
    .bot_start, .bot_target, .bot_tau, .bot_since, .phases({reset, clamp, hold, transfer}), .c_top, .c_bot,
    .displacement(), .impulse()
  );

  string settings [7] = '{"gain", "offset", "period", "low_time", "periods", "c0", "imbalance"};
  string mechanics [5] = '{"d0", "proof_mass", "resonance", "quality", "standard_gravity"};

  function automatic bit whole(input real number, input real low, input real high);
    return number == $rtoi(number) && number >= low && number <= high;
  endfunction

  function automatic bit in_order(input real time_value, input real last, input int count);
    return time_value >= 0 && (count == 0 || time_value > last);
  endfunction

  task automatic read_stimulus();
    string file, line, word, extra;
    int fd, status, line_number, numbers, position, mechanical;
    real first, second;
    bit seen [7];
    bit given [5];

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

      numbers = (word == "step" || word == "sine" || word == "self_test" || word == "acceleration") ? 2 : 1;
      if (status != numbers + 1)
        $fatal(1, "%s line %0d: %s takes %0d number(s)", file, line_number, word, numbers);
      position = -1;
      foreach (settings[i])
        if (settings[i] == word) position = i;
      mechanical = -1;
      foreach (mechanics[i])
        if (mechanics[i] == word) mechanical = i;
      if (position >= 0 && seen[position] || mechanical >= 0 && given[mechanical] || word == "sine" && sine)
        $fatal(1, "%s line %0d: %s is repeated", file, line_number, word);
      if (position >= 0)
        seen[position] = 1'b1;
      if (mechanical >= 0)
        given[mechanical] = 1'b1;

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
        if (!in_order(first, step_time.size() > 0 ? step_time[$] : 0.0, step_time.size()))
          $fatal(1, "%s line %0d: steps must come in time order", file, line_number);
        step_time.push_back(first);
        step_deflection.push_back(second);
      end else if (word == "sine") begin
        sine = 1'b1;
        amplitude = first;
        frequency = second;
      end else if (word == "self_test") begin
        if (!in_order(first, mode_time.size() > 0 ? mode_time[$] : 0.0, mode_time.size()))
          $fatal(1, "%s line %0d: self-test changes must come in time order", file, line_number);
        if (!whole(second, -1, 1))
          $fatal(1, "%s line %0d: self-test mode must be 1 (up), -1 (down) or 0 (off)", file, line_number);
        mode_time.push_back(first);
        mode.push_back(second);
      end else if (word == "acceleration") begin
        if (!in_order(first, push_time.size() > 0 ? push_time[$] : 0.0, push_time.size()))
          $fatal(1, "%s line %0d: accelerations must come in time order", file, line_number);
        push_time.push_back(first);
        push.push_back(second);
      end else if (word == "d0") begin
        d0 = first;
      end else if (word == "proof_mass") begin
        proof_mass = first;
      end else if (word == "resonance") begin
        resonance = first;
      end else if (word == "quality") begin
        quality = first;
      end else if (word == "standard_gravity") begin
        standard_gravity = first;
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

    // the moving sensor
    foreach (mechanics[i])
      if (given[i] != given[0])
        $fatal(1, "%s: the moving sensor needs all of %s, %s, %s, %s and %s", file, mechanics[0],
               mechanics[1], mechanics[2], mechanics[3], mechanics[4]);
    if (given[0] && !(d0 > 0 && proof_mass > 0 && resonance > 0 && quality > 0 && standard_gravity > 0))
      $fatal(1, "%s: the moving sensor's values must be positive", file);
    if (!given[0] && (mode_time.size() > 0 || push_time.size() > 0))
      $fatal(1, "%s: self_test and acceleration need the moving sensor", file);
    moving = given[0];
  endtask

  task automatic set_mode(input real value);
    self_test = value != 0.0;
    self_test_down = value < 0.0;
  endtask

  // a sine is brought up to date at every published phase change, where the model reads the sensor
  always @(reset, clamp, hold, transfer)
    if (sine) deflection = amplitude * $sin(TWO_PI * frequency * $realtime);

  int openings = 0;
  always @(negedge hold) openings++;

  initial begin
    read_stimulus();

    fork
      foreach (step_time[i])
        #(step_time[i] - $realtime) deflection = step_deflection[i];
      foreach (mode_time[i])
        #(mode_time[i] - $realtime) set_mode(mode[i]);
      foreach (push_time[i])
        #(push_time[i] - $realtime) acceleration = push[i];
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
