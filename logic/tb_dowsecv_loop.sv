`timescale 1ns/1ps

module tb_dowsecv_loop;

  localparam int CODE_WIDTH = 16;
  localparam int FRACTION = 6;
  localparam int PRELOAD_PERIODS = 32;
  localparam int WORD_WIDTH = 20;
  localparam int STEP = 1;
  localparam int FREEZE_PERIODS = 63;
  localparam int OVERLOAD_PERIODS = 64;
  localparam int FIRST_LIMIT = 2 ** 17;
  localparam int SECOND_LIMIT = 2 ** 20;
  localparam int THIRD_LIMIT = 2 ** 24;
  localparam int SECOND_SHIFT = 3;
  localparam int THIRD_SHIFT = 8;
  localparam int PROPORTIONAL_SHIFT = 1;
  localparam int DERIVATIVE_SHIFT = 2;
  localparam int RATIO = 32;
  localparam int LEVEL = 8;

  localparam real PERIOD = 16000.0;
  localparam real PI = 3.141592653589793;
  localparam longint ONE = 2 ** FRACTION;
  localparam longint TOP = 2 ** (CODE_WIDTH + FRACTION) - 1;
  localparam int MID = 2 ** (CODE_WIDTH - 1);
  localparam int FULL = 2 ** CODE_WIDTH - 1;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int LONGEST = 1024;

  // an error of FAR codes outweighs the three integrators at their limits through the proportional
  // term alone, so the decision is the sign of the error whatever the filter's state
  localparam int FAR = ((THIRD_LIMIT >> THIRD_SHIFT) + (SECOND_LIMIT >> SECOND_SHIFT) + FIRST_LIMIT) / ONE;

  localparam int SETTLE_PERIODS = 32;
  localparam int CONSTANT_WORDS = 5;
  localparam int SINE_WORDS = 8;
  localparam int SINE_PERIODS = 100;
  localparam int SATURATION_PERIODS = 24;

  logic ready = 1'b0;
  logic reset;
  logic enable = 1'b0;
  logic [CODE_WIDTH-1:0] code = '0;
  logic self_test, self_test_down, word_valid, overload;
  logic signed [WORD_WIDTH-1:0] word;
  logic [CODE_WIDTH+FRACTION-1:0] set_point;

  dowsecv_loop dut (.*);

  int failures = 0;
  string scenario;
  string reported [$];

  // strobes since enable rose, and the outputs just before the last one
  int strobes = 0;
  logic down_before, overload_before;
  logic [CODE_WIDTH+FRACTION-1:0] set_point_before;
  logic signed [63:0] filtered_before;

  int preload_codes [PRELOAD_PERIODS];
  longint loaded;

  // decisions as the codes dictate them, and the stream they give the decimator
  logic intended;
  int intended_since, fell_at;
  int stream [1:LONGEST];
  longint taps [TAPS];
  longint expected_word;

  longint model_first, model_second, model_third, model_last_error, model_set_point;
  logic model_down, model_deciding;
  int model_since;

  // a named check counts once, at its first miss
  task automatic check(input string what, input logic signed [63:0] got, input logic signed [63:0] expected);
    string name;
    name = {scenario, ": ", what};
    if (got === expected)
      return;
    foreach (reported[i])
      if (reported[i] == name)
        return;
    reported.push_back(name);
    failures++;
    $display("FAIL %s at strobe %0d: %0d, expected %0d", name, strobes, got, expected);
  endtask

  task automatic check_cleared(input string when);
    check({when, ", self_test"}, self_test, 0);
    check({when, ", self_test_down"}, self_test_down, 0);
    check({when, ", word"}, word, 0);
    check({when, ", word_valid"}, word_valid, 0);
    check({when, ", set_point"}, set_point, 0);
    check({when, ", overload"}, overload, 0);
  endtask

  task automatic strobe(input int value);
    code = CODE_WIDTH'(value);
    #(PERIOD / 2);
    down_before = self_test_down;
    overload_before = overload;
    set_point_before = set_point;
    filtered_before = dut.filter.filtered;
    ready = 1'b1;
    #(PERIOD / 2);
    ready = 1'b0;
    strobes++;
  endtask

  task automatic restart(input string name);
    scenario = name;
    enable = 1'b0;
    reset = 1'b1;
    #(PERIOD / 4);
    reset = 1'b0;
    #(PERIOD / 4);
  endtask

  function automatic longint clamp(input longint value, input longint limit);
    if (value > limit)
      return limit;
    if (value < -limit)
      return -limit;
    return value;
  endfunction

  // preload and load
  task automatic close_loop();
    longint sum = 0;
    enable = 1'b1;
    strobes = 0;
    foreach (preload_codes[k]) begin
      strobe(preload_codes[k]);
      sum += preload_codes[k];
      check("self_test in the preload", self_test, 0);
      check("self_test_down in the preload", self_test_down, 0);
      check("word_valid in the preload", word_valid, 0);
    end
    loaded = sum * ONE / PRELOAD_PERIODS;
    check("set-point at the load", set_point, loaded);

    intended = 1'b0;
    intended_since = 0;
    fell_at = -FREEZE_PERIODS - 1;
    expected_word = 0;
  endtask

  // sinc3 as the convolution of three boxes of RATIO
  task automatic make_taps();
    longint pair [2 * RATIO - 1];
    foreach (pair[i])
      pair[i] = 0;
    foreach (taps[i])
      taps[i] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        pair[a + b]++;
    foreach (pair[i])
      for (int c = 0; c < RATIO; c++)
        taps[i + c] += pair[i];
  endtask

  // the word made at sample m holds the samples before it
  function automatic longint sinc3(input int m);
    longint sum = 0;
    for (int j = 0; j < TAPS; j++)
      if (m - 1 - j >= 1)
        sum += taps[j] * stream[m - 1 - j];
    return sum;
  endfunction

  // one closed-loop strobe whose code dictates the decision
  task automatic drive_strobe(input int value, input logic decision);
    int n, m;
    logic frozen;
    longint walked;

    // the decimator samples from the second closed strobe, so the cleared decision never reaches it
    n = strobes + 1 - PRELOAD_PERIODS;
    m = n - 1;
    if (m > LONGEST)
      $fatal(1, "a scenario runs past the %0d samples of the stream", LONGEST);
    if (m >= 1)
      stream[m] = intended ? LEVEL : -LEVEL;
    strobe(value);
    check("self_test", self_test, 1);
    check("decision", self_test_down, decision);

    // overload once the decision shown before this strobe has stood for OVERLOAD_PERIODS strobes
    check("overload", overload, n - intended_since >= OVERLOAD_PERIODS);
    if (decision !== intended) begin
      intended = decision;
      intended_since = n;
    end

    // walk toward the decision shown before, from the first decision on, unless the overload seen
    // so far freezes it
    frozen = n == 1 || overload_before || n - fell_at <= FREEZE_PERIODS;
    walked = set_point_before;
    if (!frozen && down_before && walked <= TOP - STEP)
      walked += STEP;
    else if (!frozen && !down_before && walked >= STEP)
      walked -= STEP;
    check("set-point walk", set_point, walked);
    if (overload_before && !overload)
      fell_at = n;

    if (m >= 1 && m % RATIO == 0)
      expected_word = sinc3(m);
    check("word_valid", word_valid, m >= 1 && m % RATIO == 0);
    check("word", word, expected_word);
  endtask

  task automatic drive(input logic decision, input int count);
    repeat (count)
      drive_strobe(decision ? MID + FAR : MID - FAR, decision);
  endtask

  task automatic alternate(input logic first, input int count);
    for (int i = 0; i < count; i++)
      drive(first ^ i[0], 1);
  endtask

  // the filter and the set-point walk from their equations
  task automatic model_start();
    model_first = 0;
    model_second = 0;
    model_third = 0;
    model_last_error = 0;
    model_set_point = loaded;
    model_down = 1'b0;
    model_deciding = 1'b0;
    model_since = strobes;
  endtask

  task automatic model_strobe(input int value);
    longint error, filtered;
    error = value * ONE - model_set_point;
    model_first = clamp(model_first + error, FIRST_LIMIT);
    model_second = clamp(model_second + model_first, SECOND_LIMIT);
    model_third = clamp(model_third + model_second, THIRD_LIMIT);
    filtered = (model_third >>> THIRD_SHIFT) + (model_second >>> SECOND_SHIFT) + model_first
               + error * 2 ** PROPORTIONAL_SHIFT + (error - model_last_error) * 2 ** DERIVATIVE_SHIFT;
    model_last_error = error;
    if (model_deciding && model_down && model_set_point <= TOP - STEP)
      model_set_point += STEP;
    else if (model_deciding && !model_down && model_set_point >= STEP)
      model_set_point -= STEP;
    model_deciding = 1'b1;
    if (model_down != (filtered > 0))
      model_since = strobes + 1;
    model_down = filtered > 0;

    // the model leaves out the overload, so its codes must never reach it
    if (strobes + 1 - model_since >= OVERLOAD_PERIODS)
      $fatal(1, "the codes of %s run the decision into overload", scenario);

    strobe(value);
    check("filtered before the strobe", filtered_before, filtered);
    check("first integrator", dut.filter.first, model_first);
    check("second integrator", dut.filter.second, model_second);
    check("third integrator", dut.filter.third, model_third);
    check("decision", self_test_down, model_down);
    check("set-point", set_point, model_set_point);
    check("overload", overload, 0);
    check("self_test", self_test, 1);
  endtask

  task automatic check_parameters();
    scenario = "parameters";
    check("CODE_WIDTH", dut.CODE_WIDTH, CODE_WIDTH);
    check("FRACTION", dut.FRACTION, FRACTION);
    check("PRELOAD_PERIODS", dut.PRELOAD_PERIODS, PRELOAD_PERIODS);
    check("WORD_WIDTH", dut.WORD_WIDTH, WORD_WIDTH);
    check("STEP", dut.slow.STEP, STEP);
    check("FREEZE_PERIODS", dut.slow.FREEZE_PERIODS, FREEZE_PERIODS);
    check("OVERLOAD_PERIODS", dut.filter.OVERLOAD_PERIODS, OVERLOAD_PERIODS);
    check("FIRST_LIMIT", dut.filter.FIRST_LIMIT, FIRST_LIMIT);
    check("SECOND_LIMIT", dut.filter.SECOND_LIMIT, SECOND_LIMIT);
    check("THIRD_LIMIT", dut.filter.THIRD_LIMIT, THIRD_LIMIT);
    check("SECOND_SHIFT", dut.filter.SECOND_SHIFT, SECOND_SHIFT);
    check("THIRD_SHIFT", dut.filter.THIRD_SHIFT, THIRD_SHIFT);
    check("PROPORTIONAL_SHIFT", dut.filter.PROPORTIONAL_SHIFT, PROPORTIONAL_SHIFT);
    check("DERIVATIVE_SHIFT", dut.filter.DERIVATIVE_SHIFT, DERIVATIVE_SHIFT);
    check("RATIO", dut.sinc3.RATIO, RATIO);
    check("LEVEL", dut.sinc3.LEVEL, LEVEL);
  endtask

  // reset and enable low
  task automatic reset_scenario();
    scenario = "reset";
    #1;
    reset = 1'b1;
    #(PERIOD);
    check_cleared("asserted, no strobe");
    enable = 1'b1;
    repeat (3) begin
      strobe(MID + 1234);
      check_cleared("asserted, strobed with enable high");
    end
    enable = 1'b0;
    reset = 1'b0;
    #(PERIOD);
    check_cleared("released, no strobe");

    scenario = "enable low";
    for (int i = 0; i < 4; i++) begin
      strobe(MID + 4321 * i);
      check_cleared("strobed");
    end
  endtask

  // unequal codes, so that a missing code or a wrong count shows in the mean
  task automatic preload_scenario();
    restart("preload");
    foreach (preload_codes[k])
      preload_codes[k] = 20000 + 517 * k + 29 * (k * k % 11);
    close_loop();
    strobe(MID);
    check("self_test on the strobe after the load", self_test, 1);
  endtask

  // one code up for one strobe, from codes whose mean is MID
  task automatic impulse_scenario();
    restart("impulse");
    foreach (preload_codes[k])
      preload_codes[k] = MID + 37 * (2 * k + 1 - PRELOAD_PERIODS);
    close_loop();
    model_start();
    repeat (SETTLE_PERIODS)
      model_strobe(MID);
    model_strobe(MID + 1);
    repeat (SETTLE_PERIODS)
      model_strobe(MID);

    scenario = "sign";
    model_strobe(MID + 8);
    check("a code above the set-point", self_test_down, 1);
    model_strobe(MID - 8);
    check("a code below the set-point", self_test_down, 0);
    repeat (8)
      model_strobe(MID);
  endtask

  // down on every strobe: the walk, the overload, the freeze and the full-scale word
  task automatic constant_scenario();
    restart("constant decision");
    foreach (preload_codes[k])
      preload_codes[k] = MID - 3000 + 211 * k + 7 * (k % 4);
    close_loop();
    for (int n = 1; n <= CONSTANT_WORDS * RATIO + 1; n++) begin
      drive(1'b1, 1);
      // the set-point holds on the first closed strobe and walks up from the next one until the
      // run of OVERLOAD_PERIODS decisions from the first strobe freezes it
      if (n <= OVERLOAD_PERIODS + 1)
        check("set-point after the load", set_point, loaded + (n - 1) * STEP);
      else
        check("set-point after the load", set_point, loaded + OVERLOAD_PERIODS * STEP);
      if ((n - 1) % RATIO == 0 && n - 1 >= 3 * RATIO)
        check("full-scale word", word, LEVEL * RATIO ** 3);
    end

    scenario = "enable low from a closed loop";
    enable = 1'b0;
    strobe(MID + FAR);
    check_cleared("on the strobe that samples it");
    repeat (4) begin
      strobe(MID + FAR);
      check_cleared("after enable fell");
    end

    scenario = "enable raised again";
    foreach (preload_codes[k])
      preload_codes[k] = MID + 1500 - 97 * k;
    close_loop();
    drive(1'b0, 2 * RATIO);
  endtask

  // a first-order delta-sigma bit stream of a sine, dictated by the codes
  task automatic sine_scenario();
    real integral = 0.0, density;
    logic decision;
    restart("sine-like stream");
    foreach (preload_codes[k])
      preload_codes[k] = MID + 300 * (k % 7) - 900;
    close_loop();
    for (int n = 1; n <= SINE_WORDS * RATIO; n++) begin
      density = 0.5 * $sin(2.0 * PI * n / SINE_PERIODS);
      integral += density;
      decision = integral >= 0.0;
      integral -= decision ? 1.0 : -1.0;
      drive(decision, 1);
    end
  endtask

  // full-scale errors of both signs against the integrators' limits
  task automatic saturation_scenario();
    longint first, second, third;
    restart("saturation, positive");
    foreach (preload_codes[k])
      preload_codes[k] = 0;
    close_loop();
    first = 0;
    second = 0;
    third = 0;
    for (int n = 1; n <= SATURATION_PERIODS; n++) begin
      first = clamp(first + FULL * ONE - (n <= 2 ? 0 : (n - 2) * STEP), FIRST_LIMIT);
      second = clamp(second + first, SECOND_LIMIT);
      third = clamp(third + second, THIRD_LIMIT);
      drive_strobe(FULL, 1'b1);
      check("first integrator", dut.filter.first, first);
      check("second integrator", dut.filter.second, second);
      check("third integrator", dut.filter.third, third);
      check("set-point held at zero, then walking up", set_point, n == 1 ? 0 : (n - 1) * STEP);
    end
    if (third != THIRD_LIMIT)
      $fatal(1, "%0d strobes leave the third integrator short of its limit", SATURATION_PERIODS);

    restart("saturation, negative");
    foreach (preload_codes[k])
      preload_codes[k] = FULL;
    close_loop();
    first = 0;
    second = 0;
    third = 0;
    for (int n = 1; n <= SATURATION_PERIODS; n++) begin
      first = clamp(first - (loaded - (n <= 2 ? 0 : (n - 2) * STEP)), FIRST_LIMIT);
      second = clamp(second + first, SECOND_LIMIT);
      third = clamp(third + second, THIRD_LIMIT);
      drive_strobe(0, 1'b0);
      check("first integrator", dut.filter.first, first);
      check("second integrator", dut.filter.second, second);
      check("third integrator", dut.filter.third, third);
      check("set-point walking down", set_point, loaded - (n - 1) * STEP);
    end
    if (third != -THIRD_LIMIT)
      $fatal(1, "%0d strobes leave the third integrator short of its limit", SATURATION_PERIODS);
  endtask

  // runs of equal decisions around OVERLOAD_PERIODS, and the freeze after each overload
  task automatic overload_scenario();
    int held;
    logic walking;
    restart("overload");
    foreach (preload_codes[k])
      preload_codes[k] = MID + 640 - 40 * k;
    close_loop();
    alternate(1'b1, 8);

    scenario = "overload, exactly OVERLOAD_PERIODS equal decisions";
    drive(1'b1, OVERLOAD_PERIODS);
    drive(1'b0, 1);
    check("overload on the strobe that flips the decision", overload, 1);
    alternate(1'b1, FREEZE_PERIODS + 8);

    scenario = "overload, one decision short";
    drive(1'b0, OVERLOAD_PERIODS - 1);
    drive(1'b1, 1);
    alternate(1'b0, 8);

    scenario = "overload, long run";
    drive(1'b0, 2 * OVERLOAD_PERIODS);
    check("overload at the end of the run", overload, 1);

    // overload falls one strobe after the flip, then the set-point holds for FREEZE_PERIODS strobes
    scenario = "overload, release";
    drive(1'b1, 1);
    check("overload on the strobe that flips the decision", overload, 1);
    drive(1'b0, 1);
    check("overload one strobe after the flip", overload, 0);
    held = 0;
    walking = 1'b0;
    for (int i = 0; i < FREEZE_PERIODS + 8; i++) begin
      drive(!i[0], 1);
      if (!walking && set_point === set_point_before)
        held++;
      else
        walking = 1'b1;
    end
    check("strobes frozen after overload fell", held, FREEZE_PERIODS);
  endtask

  task automatic reset_closed_scenario();
    restart("reset in the preload");
    enable = 1'b1;
    repeat (PRELOAD_PERIODS / 2)
      strobe(FULL);
    #(PERIOD / 4);
    reset = 1'b1;
    #(PERIOD / 4);
    check_cleared("asserted between strobes");
    reset = 1'b0;
    foreach (preload_codes[k])
      preload_codes[k] = MID + 2000 + 61 * k;
    close_loop();

    scenario = "reset from a closed loop";
    drive(1'b1, RATIO + 8);
    #(PERIOD / 4);
    reset = 1'b1;
    #(PERIOD / 4);
    check_cleared("asserted between strobes");
    strobe(MID + FAR);
    check_cleared("asserted, strobed");
    reset = 1'b0;

    scenario = "preload after reset";
    close_loop();
    drive(1'b0, 4);
  endtask

  initial begin
    make_taps();
    check_parameters();
    reset_scenario();
    preload_scenario();
    impulse_scenario();
    constant_scenario();
    sine_scenario();
    saturation_scenario();
    overload_scenario();
    reset_closed_scenario();
    $display("failures = %0d", failures);
    $display("@@done");
    $finish;
  end

  initial begin
    #(PERIOD * 20000);
    $fatal(1, "the testbench did not reach its end");
  end

endmodule
