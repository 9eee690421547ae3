`timescale 1s/1fs

module tb_dowsecv_model;

  localparam int PERIODS = 8;
  localparam real PERIOD = 16e-6;
  localparam real LOW_TIME = 8e-6;
  localparam real PICO = 1e-12;
  localparam real TOLERANCE = 1e-9;
  localparam real PI = 3.141592653589793;

  // the self-test runs until a sensor of 500 Hz, critically damped, has settled to 1e-5
  localparam int SELF_TEST_PERIODS = 320;

  logic clk = 1'b1;

  // plates held apart by +-1 pF, both signs
  real up_top = 20.5 * PICO, up_bot = 19.5 * PICO, up_out;
  real down_top = 19.5 * PICO, down_bot = 20.5 * PICO, down_out;
  dowsecv_model #(.PLUSARG("ideal")) up (
    .clk, .offset(6'd0), .gain(5'd31), .c_top(up_top), .c_bot(up_bot), .out(up_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );
  dowsecv_model #(.PLUSARG("ideal")) down (
    .clk, .offset(6'd0), .gain(5'd31), .c_top(down_top), .c_bot(down_bot), .out(down_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );

  // offset trim alone, both signs
  real level_plates = 20.0 * PICO, add_out, subtract_out;
  dowsecv_model #(.PLUSARG("ideal")) add (
    .clk, .offset(6'd14), .gain(5'd0), .c_top(level_plates), .c_bot(level_plates), .out(add_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );
  dowsecv_model #(.PLUSARG("ideal")) subtract (
    .clk, .offset({1'b1, 5'd14}), .gain(5'd0), .c_top(level_plates), .c_bot(level_plates),
    .out(subtract_out), .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );

  // C_T - C_B steps from 0.3 to 1.3 pF between the clamp and the hold of period 4, and back
  // between the reset and the clamp of period 6
  real step_top = 20.15 * PICO, step_bot = 19.85 * PICO, step_out;
  dowsecv_model #(.PLUSARG("ideal")) step (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(step_top), .c_bot(step_bot), .out(step_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );

  // finite gbw, finite a0, and a slow clamp that leaves sample memory
  real bandwidth_out, gain_out;
  dowsecv_model #(.PLUSARG("bandwidth")) bandwidth (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(up_top), .c_bot(up_bot), .out(bandwidth_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );
  dowsecv_model #(.PLUSARG("gain")) gain (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(up_top), .c_bot(up_bot), .out(gain_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );
  real memory_top = 20.5 * PICO, memory_bot = 19.5 * PICO, memory_out;
  dowsecv_model #(.PLUSARG("memory")) memory (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(memory_top), .c_bot(memory_bot), .out(memory_out),
    .reset(), .clamp(), .hold(), .transfer(), .self_test(1'b0), .self_test_down(1'b0)
  );

  // bench sensor with the bench's values: plates at the mass's level, then 1 g from STEP_AT
  localparam real STEP_AT = 10e-6;
  localparam real SETTLED = 2e-3;
  localparam real C0 = 20.0 * PICO, IMBALANCE = 0.3 * PICO, D0 = 1.5e-6, PROOF_MASS = 3.2e-6;
  localparam real RESONANCE = 5e3, QUALITY = 0.7, STANDARD_GRAVITY = 9.80665, LEVEL = 2.5;
  logic [3:0] probe = 4'b0;
  real gravity_acceleration = 0.0, gravity_top, gravity_bot, gravity_displacement;
  sensor gravity (
    .moving(1'b1), .c0(C0), .imbalance(IMBALANCE), .d0(D0), .proof_mass(PROOF_MASS), .resonance(RESONANCE),
    .quality(QUALITY), .standard_gravity(STANDARD_GRAVITY), .acceleration(gravity_acceleration),
    .deflection_step(0.0), .mass(LEVEL), .top_start(LEVEL), .top_target(LEVEL), .top_tau(0.0), .top_since(0.0),
    .bot_start(LEVEL), .bot_target(LEVEL), .bot_tau(0.0), .bot_since(0.0), .phases({4{clk}} ^ probe),
    .c_top(gravity_top), .c_bot(gravity_bot), .displacement(gravity_displacement), .impulse()
  );

  // the top plate 2.5 V from the mass from STEP_AT, the bottom plate at the mass's level
  real pulled_level = LEVEL, pulled_top, pulled_bot, pulled_displacement;
  sensor pulled (
    .moving(1'b1), .c0(C0), .imbalance(IMBALANCE), .d0(D0), .proof_mass(PROOF_MASS), .resonance(RESONANCE),
    .quality(QUALITY), .standard_gravity(STANDARD_GRAVITY), .acceleration(0.0), .deflection_step(0.0),
    .mass(LEVEL), .top_start(pulled_level), .top_target(pulled_level), .top_tau(0.0), .top_since(0.0),
    .bot_start(LEVEL), .bot_target(LEVEL), .bot_tau(0.0), .bot_since(0.0), .phases({4{clk}} ^ probe),
    .c_top(pulled_top), .c_bot(pulled_bot), .displacement(pulled_displacement), .impulse()
  );

  // both gaps at 5 V with no imbalance, and 1e-3 g from STEP_AT
  localparam real SOFTENING_VOLTS = 5.0;
  real softened_acceleration = 0.0, softened_displacement;
  sensor softened (
    .moving(1'b1), .c0(C0), .imbalance(0.0), .d0(D0), .proof_mass(PROOF_MASS), .resonance(RESONANCE),
    .quality(QUALITY), .standard_gravity(STANDARD_GRAVITY), .acceleration(softened_acceleration),
    .deflection_step(0.0), .mass(LEVEL), .top_start(LEVEL + SOFTENING_VOLTS),
    .top_target(LEVEL + SOFTENING_VOLTS), .top_tau(0.0), .top_since(0.0), .bot_start(LEVEL - SOFTENING_VOLTS),
    .bot_target(LEVEL - SOFTENING_VOLTS), .bot_tau(0.0), .bot_since(0.0), .phases({4{clk}} ^ probe),
    .c_top(), .c_bot(), .displacement(softened_displacement), .impulse()
  );

  // self-test up and down on a slow sensor with no imbalance, the pins set 2 us after the first clk
  // rise, so that the first window opens at the second
  localparam real SLOW_RESONANCE = 500.0, SLOW_QUALITY = 0.5, SLOW_MASS = 3.2e-4;
  localparam real PINS_AT = PERIOD + 2e-6;
  logic lift_pin = 1'b0;
  real lift_top, lift_bot, lift_out, lift_mass, lift_displacement;
  real lift_top_start, lift_top_target, lift_top_tau, lift_top_since;
  real lift_bot_start, lift_bot_target, lift_bot_tau, lift_bot_since;
  wire lift_reset, lift_clamp, lift_hold, lift_transfer;
  dowsecv_model #(.PLUSARG("ideal")) lift (
    .clk, .offset(6'd0), .gain(5'd16), .self_test(lift_pin), .self_test_down(1'b0), .c_top(lift_top),
    .c_bot(lift_bot), .out(lift_out), .reset(lift_reset), .clamp(lift_clamp), .hold(lift_hold),
    .transfer(lift_transfer), .mass(lift_mass), .top_start(lift_top_start), .top_target(lift_top_target),
    .top_tau(lift_top_tau), .top_since(lift_top_since), .bot_start(lift_bot_start),
    .bot_target(lift_bot_target), .bot_tau(lift_bot_tau), .bot_since(lift_bot_since)
  );
  sensor lift_sensor (
    .moving(1'b1), .c0(C0), .imbalance(0.0), .d0(D0), .proof_mass(SLOW_MASS), .resonance(SLOW_RESONANCE),
    .quality(SLOW_QUALITY), .standard_gravity(STANDARD_GRAVITY), .acceleration(0.0), .deflection_step(0.0),
    .mass(lift_mass), .top_start(lift_top_start), .top_target(lift_top_target), .top_tau(lift_top_tau),
    .top_since(lift_top_since), .bot_start(lift_bot_start), .bot_target(lift_bot_target),
    .bot_tau(lift_bot_tau), .bot_since(lift_bot_since),
    .phases({lift_reset, lift_clamp, lift_hold, lift_transfer} ^ probe), .c_top(lift_top),
    .c_bot(lift_bot), .displacement(lift_displacement), .impulse()
  );

  logic sink_pin = 1'b0;
  real sink_top, sink_bot, sink_out, sink_mass, sink_displacement;
  real sink_top_start, sink_top_target, sink_top_tau, sink_top_since;
  real sink_bot_start, sink_bot_target, sink_bot_tau, sink_bot_since;
  wire sink_reset, sink_clamp, sink_hold, sink_transfer;
  dowsecv_model #(.PLUSARG("ideal")) sink (
    .clk, .offset(6'd0), .gain(5'd16), .self_test(sink_pin), .self_test_down(1'b1), .c_top(sink_top),
    .c_bot(sink_bot), .out(sink_out), .reset(sink_reset), .clamp(sink_clamp), .hold(sink_hold),
    .transfer(sink_transfer), .mass(sink_mass), .top_start(sink_top_start), .top_target(sink_top_target),
    .top_tau(sink_top_tau), .top_since(sink_top_since), .bot_start(sink_bot_start),
    .bot_target(sink_bot_target), .bot_tau(sink_bot_tau), .bot_since(sink_bot_since)
  );
  sensor sink_sensor (
    .moving(1'b1), .c0(C0), .imbalance(0.0), .d0(D0), .proof_mass(SLOW_MASS), .resonance(SLOW_RESONANCE),
    .quality(SLOW_QUALITY), .standard_gravity(STANDARD_GRAVITY), .acceleration(0.0), .deflection_step(0.0),
    .mass(sink_mass), .top_start(sink_top_start), .top_target(sink_top_target), .top_tau(sink_top_tau),
    .top_since(sink_top_since), .bot_start(sink_bot_start), .bot_target(sink_bot_target),
    .bot_tau(sink_bot_tau), .bot_since(sink_bot_since),
    .phases({sink_reset, sink_clamp, sink_hold, sink_transfer} ^ probe), .c_top(sink_top),
    .c_bot(sink_bot), .displacement(sink_displacement), .impulse()
  );

  real up_sample [1:PERIODS], down_sample [1:PERIODS], add_sample [1:PERIODS];
  real subtract_sample [1:PERIODS], step_sample [1:PERIODS], bandwidth_sample [1:PERIODS];
  real gain_sample [1:PERIODS], memory_sample [1:PERIODS];
  int failures = 0;
  int unknown = 0;

  // mechanics and the force window, read where the tb probes the sensors
  real gravity_peak, gravity_settled, gravity_deflection, pulled_settled, softened_peak, softened_settled;
  real lift_settled, sink_settled;
  real window_before, window_floating, window_pull_target, window_pull_tau, window_left, window_return_start;
  real window_return_target, window_return_tau, window_restored, window_swapped, window_other;
  real sink_pull_target, sink_pull_tau, sink_left, sink_return_target, sink_return_tau, sink_restored;
  real sink_other;

  task automatic check_within(input string what, input real got, input real expected, input real tolerance,
                              input string unit);
    real error;
    error = (got - expected) / expected;
    if (got == got && error <= tolerance && error >= -tolerance)
      $display("PASS %s: %.9e %s, expected %.9e %s", what, got, unit, expected, unit);
    else begin
      $display("FAIL %s: %.9e %s, expected %.9e %s", what, got, unit, expected, unit);
      failures++;
    end
  endtask

  task automatic check_equal(input string what, input real got, input real expected, input string unit);
    if (got == expected)
      $display("PASS %s: %.9e %s", what, got, unit);
    else begin
      $display("FAIL %s: %.9e %s, expected %.9e %s", what, got, unit, expected, unit);
      failures++;
    end
  endtask

  task automatic probe_at(input real when);
    #(when - $realtime);
    probe = ~probe;
    #(1e-15);
  endtask

  function automatic real spring(input real proof_mass, resonance);
    return proof_mass * (2.0 * PI * resonance) ** 2;
  endfunction

  function automatic real peak_time(input real stiffness, proof_mass, resonance, quality);
    real natural, damping;
    natural = $sqrt(stiffness / proof_mass);
    damping = proof_mass * 2.0 * PI * resonance / quality / (2.0 * $sqrt(stiffness * proof_mass));
    return PI / (natural * $sqrt(1.0 - damping * damping));
  endfunction

  function automatic real overshoot(input real stiffness, proof_mass, resonance, quality);
    real damping;
    damping = proof_mass * 2.0 * PI * resonance / quality / (2.0 * $sqrt(stiffness * proof_mass));
    return $exp(-PI * damping / $sqrt(1.0 - damping * damping));
  endfunction

  // integral of (v - mass)^2 while v goes from start toward target with tau
  function automatic real edge_integral(input real start, target, mass, tau, duration);
    real offset, amount;
    offset = target - mass;
    amount = start - target;
    return offset * offset * duration + 2.0 * offset * amount * tau * (1.0 - $exp(-duration / tau))
           + amount * amount * tau / 2.0 * (1.0 - $exp(-2.0 * duration / tau));
  endfunction

  // integral of (v - mass)^2 over a period of a plate pulled in every window, from clk rising
  function automatic real pulled_square(input real reference, other, mass, t_return, t_swap, t_pull, t_pull_end,
                                        t_back, t_restore, tau_pull, tau_back);
    real high_time, left;
    high_time = PERIOD - LOW_TIME;
    left = reference * $exp(-(t_pull_end - t_pull) / tau_pull);
    return (other - mass) ** 2 * (t_return + PERIOD - high_time - t_swap)
           + (reference - mass) ** 2 * (t_pull - t_return)
           + edge_integral(reference, 0.0, mass, tau_pull, t_pull_end - t_pull)
           + (left - mass) ** 2 * (t_back - t_pull_end)
           + edge_integral(left, reference, mass, tau_back, high_time + t_restore - t_back)
           + (reference - mass) ** 2 * (t_swap - t_restore);
  endfunction

  function automatic real resting_square(input real reference, other, mass, t_return, t_swap);
    real high_time;
    high_time = PERIOD - LOW_TIME;
    return (reference - mass) ** 2 * (high_time + t_swap - t_return)
           + (other - mass) ** 2 * (PERIOD - high_time - t_swap + t_return);
  endfunction

  // x with k x = C0 top / (2 d0 (1 - x/d0)^2) - C0 bot / (2 d0 (1 + x/d0)^2), top and bot mean squares
  function automatic real balance(input real stiffness, c_top_rest, c_bot_rest, top, bot);
    real x;
    x = 0.0;
    for (int i = 0; i < 100; i++)
      x = (c_top_rest * top / (1.0 - x / D0) ** 2 - c_bot_rest * bot / (1.0 + x / D0) ** 2) / (2.0 * D0)
          / stiffness;
    return x;
  endfunction

  task automatic check(input string what, input real got, input real expected);
    real error;
    error = (got - expected) / expected;
    if (got == got && error <= TOLERANCE && error >= -TOLERANCE)
      $display("PASS %s: %.12e V, expected %.12e V", what, got, expected);
    else begin
      $display("FAIL %s: %.12e V, expected %.12e V", what, got, expected);
      failures++;
    end
  endtask

  // (Vp - Vn) dC k / C_f with ideal ota and no memory
  function automatic real ideal(input real vp, vn, c_c, c_px, c_h, c_adc, c_f, difference);
    return (vp - vn) * difference * c_c / (c_c + c_px + c_h + c_adc) / c_f;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // outputs after the first period: finite values and known phases
  task automatic watch(input int n);
    real outputs [8];
    outputs = '{up_out, down_out, add_out, subtract_out, step_out, bandwidth_out, gain_out, memory_out};
    foreach (outputs[i])
      if (!finite(outputs[i])) begin
        $display("FAIL sample %0d of model %0d is %f", n, i, outputs[i]);
        unknown++;
      end
    if (^{up.reset, up.clamp, up.hold, up.transfer, memory.reset, memory.clamp, memory.hold,
          memory.transfer, step.reset, step.clamp, step.hold, step.transfer} === 1'bx) begin
      $display("FAIL a phase is unknown at sample %0d", n);
      unknown++;
    end
  endtask

  initial begin
    fork
      begin
        #(STEP_AT);
        gravity_acceleration = 1.0;
        pulled_level = LEVEL + 2.5;
        softened_acceleration = 1e-3;
      end
      begin
        #(PINS_AT);
        lift_pin = 1'b1;
        sink_pin = 1'b1;
      end
      begin
        probe_at(STEP_AT + peak_time(spring(PROOF_MASS, RESONANCE), PROOF_MASS, RESONANCE, QUALITY));
        gravity_peak = gravity_displacement;
      end
      begin
        probe_at(STEP_AT + peak_time(spring(PROOF_MASS, RESONANCE) - 2.0 * C0 * SOFTENING_VOLTS ** 2 / D0 ** 2,
                                     PROOF_MASS, RESONANCE, QUALITY));
        softened_peak = softened_displacement;
      end
      begin
        probe_at(STEP_AT + SETTLED);
        gravity_settled = gravity_displacement;
        gravity_deflection = gravity_top - gravity_bot - IMBALANCE;
        pulled_settled = pulled_displacement;
        softened_settled = softened_displacement;
      end
      window_sequence();
      begin
        #(4 * PERIOD - LOW_TIME / 2);
        step_top = 20.65 * PICO;
        step_bot = 19.35 * PICO;
        #(2 * PERIOD - 3e-6);
        step_top = 20.15 * PICO;
        step_bot = 19.85 * PICO;
      end
      begin
        #(4 * PERIOD + (PERIOD - LOW_TIME) / 2);
        memory_top = 19.5 * PICO;
        memory_bot = 20.5 * PICO;
      end
    join_none

    for (int n = 1; n <= SELF_TEST_PERIODS; n++) begin
      #(n * PERIOD - LOW_TIME - $realtime) clk = 1'b0;
      #(n * PERIOD - $realtime) clk = 1'b1;
      #((n + 1) * PERIOD - LOW_TIME - $realtime);
      if (n > PERIODS)
        continue;
      up_sample[n] = up_out - up.vcom;
      down_sample[n] = down_out - down.vcom;
      add_sample[n] = add_out - add.vcom;
      subtract_sample[n] = subtract_out - subtract.vcom;
      step_sample[n] = step_out - step.vcom;
      bandwidth_sample[n] = bandwidth_out - bandwidth.vcom;
      gain_sample[n] = gain_out - gain.vcom;
      memory_sample[n] = memory_out - memory.vcom;
      watch(n);
    end
    probe_at($realtime + 1e-6);
    lift_settled = lift_displacement;
    sink_settled = sink_displacement;
    verify();
    verify_mechanics();
    verify_window();

    if (failures > 0)
      $fatal(1, "%0d of the model's known answers failed", failures);
    $display("@@pass");
    $finish;
  end

  // The pins are set 2 us into the reset half after the first clk rise and are taken at the next
  // clk fall, so the window after that rise stays shut and the next one pulls.
  task automatic window_sequence();
    real rise;
    rise = 2.0 * PERIOD;
    probe_at(PERIOD + 3e-6);
    window_before = lift_top_target;
    probe_at(rise + (lift.t_top_release + lift.t_top_pull) / 2.0);
    window_floating = lift_top_target;
    probe_at(rise + 3e-6);
    window_pull_target = lift_top_target;
    window_pull_tau = lift_top_tau;
    window_other = lift_bot_target;
    sink_pull_target = sink_bot_target;
    sink_pull_tau = sink_bot_tau;
    sink_other = sink_top_target;
    probe_at(rise + (lift.t_top_pull_end + lift.t_top_return) / 2.0);
    window_left = lift_top_target;
    sink_left = sink_bot_target;
    probe_at(rise + lift.t_top_return + 1e-6);
    window_return_start = lift_top_start;
    window_return_target = lift_top_target;
    window_return_tau = lift_top_tau;
    sink_return_target = sink_bot_target;
    sink_return_tau = sink_bot_tau;
    probe_at(rise + PERIOD - LOW_TIME + (lift.t_top_restore + lift.t_swap) / 2.0);
    window_restored = lift_top_target + lift_top_tau;
    sink_restored = sink_bot_target + sink_bot_tau;
    probe_at(rise + PERIOD - LOW_TIME + lift.t_swap + 1e-6);
    window_swapped = lift_top_target;
  endtask

  task automatic verify_mechanics();
    real stiffness, softer, x, top_rest, bot_rest;

    // static deflection and resonance under 1 g, no plate force
    stiffness = spring(PROOF_MASS, RESONANCE);
    x = PROOF_MASS * STANDARD_GRAVITY / stiffness;
    top_rest = C0 + IMBALANCE / 2.0;
    bot_rest = C0 - IMBALANCE / 2.0;
    check_within("1 g, static displacement m g / k", gravity_settled, x, 1e-6, "m");
    check_within("1 g, C_T - C_B less the imbalance", gravity_deflection,
                 top_rest / (1.0 - x / D0) - bot_rest / (1.0 + x / D0) - IMBALANCE, 1e-6, "F");
    check_within("1 g, peak of the step response", gravity_peak,
                 x * (1.0 + overshoot(stiffness, PROOF_MASS, RESONANCE, QUALITY)), 1e-6, "m");

    // the top gap at 2.5 V: the force grows as the gap closes
    check_within("2.5 V on the top gap, static displacement", pulled_settled,
                 balance(stiffness, top_rest, bot_rest, 2.5 ** 2, 0.0), 1e-6, "m");

    // both gaps at 5 V soften the spring by 2 C0 V^2 / d0^2
    softer = stiffness - 2.0 * C0 * SOFTENING_VOLTS ** 2 / D0 ** 2;
    x = PROOF_MASS * STANDARD_GRAVITY * 1e-3 / softer;
    check_within("5 V on both gaps, static displacement under 1e-3 g", softened_settled, x, 1e-6, "m");
    check_within("5 V on both gaps, peak of the step response", softened_peak,
                 x * (1.0 + overshoot(softer, PROOF_MASS, RESONANCE, QUALITY)), 1e-6, "m");
  endtask

  task automatic verify_window();
    real top_up, bot_up, top_down, bot_down, stiffness, left;

    // descriptors of the plate drives
    check_equal("a pin set inside a window leaves it shut", window_before, lift.vp, "V");
    check_equal("the released top plate floats at vp", window_floating, lift.vp, "V");
    check_equal("the pulled top plate goes to vss", window_pull_target, 0.0, "V");
    check_equal("the top plate's pull", window_pull_tau, lift.tau_top_pull, "s");
    check_equal("the bottom plate stays at vn while the top pulls", window_other, lift.vn, "V");
    left = lift.vp * $exp(-(lift.t_top_pull_end - lift.t_top_pull) / lift.tau_top_pull);
    check_within("the top plate floats where its pull ended", window_left, left, 1e-9, "V");
    check_within("the top plate's return starts there", window_return_start, left, 1e-9, "V");
    check_equal("the top plate returns to vp", window_return_target, lift.vp, "V");
    check_equal("the top plate's return", window_return_tau, lift.tau_top_return, "s");
    check_equal("the top plate is back on vp from clk falling", window_restored, lift.vp, "V");
    check_equal("the top plate swaps to vn", window_swapped, lift.vn, "V");
    check_equal("the pulled bottom plate goes to vss", sink_pull_target, 0.0, "V");
    check_equal("the bottom plate's pull", sink_pull_tau, sink.tau_bot_pull, "s");
    check_equal("the top plate stays at vp while the bottom pulls", sink_other, sink.vp, "V");
    check_within("the bottom plate floats where its pull ended", sink_left,
                 sink.vn * $exp(-(sink.t_bot_pull_end - sink.t_bot_pull) / sink.tau_bot_pull), 1e-9, "V");
    check_equal("the bottom plate returns to vn", sink_return_target, sink.vn, "V");
    check_equal("the bottom plate's return", sink_return_tau, sink.tau_bot_return, "s");
    check_equal("the bottom plate is back on vn from clk falling", sink_restored, sink.vn, "V");

    // settled self-test displacement: the period's mean plate forces against the spring
    stiffness = spring(SLOW_MASS, SLOW_RESONANCE);
    top_up = pulled_square(lift.vp, lift.vn, lift.vcom, lift.t_return, lift.t_swap, lift.t_top_pull,
                           lift.t_top_pull_end, lift.t_top_return, lift.t_top_restore, lift.tau_top_pull,
                           lift.tau_top_return) / PERIOD;
    bot_up = resting_square(lift.vn, lift.vp, lift.vcom, lift.t_return, lift.t_swap) / PERIOD;
    top_down = resting_square(sink.vp, sink.vn, sink.vcom, sink.t_return, sink.t_swap) / PERIOD;
    bot_down = pulled_square(sink.vn, sink.vp, sink.vcom, sink.t_return, sink.t_swap, sink.t_bot_pull,
                             sink.t_bot_pull_end, sink.t_bot_return, sink.t_bot_restore, sink.tau_bot_pull,
                             sink.tau_bot_return) / PERIOD;
    check_within("self-test up, settled displacement", lift_settled, balance(stiffness, C0, C0, top_up, bot_up),
                 1e-3, "m");
    check_within("self-test down, settled displacement", sink_settled,
                 balance(stiffness, C0, C0, top_down, bot_down), 1e-3, "m");
  endtask

  task automatic verify();
    real expected, beta, window, tau, share;

    // ideal ota, constant plates
    expected = ideal(up.vp, up.vn, up.c_c, up.c_px, up.c_h, up.c_adc, up.c_f_code[31], PICO);
    check("ideal, +1 pF, first sample", up_sample[1], expected);
    check("ideal, +1 pF, last sample", up_sample[PERIODS], expected);

    // sign of C_T - C_B and of the offset trim
    check("ideal, -1 pF", down_sample[PERIODS], -expected);
    check("ideal, -1 pF against +1 pF", down_sample[PERIODS], -up_sample[PERIODS]);
    expected = ideal(add.vp, add.vn, add.c_c, add.c_px, add.c_h, add.c_adc, add.c_f_code[0],
                     add.c_ofs_code[14]);
    check("offset +14 adds C_ofs", add_sample[PERIODS], expected);
    check("offset -14 subtracts C_ofs", subtract_sample[PERIODS], -expected);

    // a step between the samples reads as their average
    check("0.3 pF before the step", step_sample[3],
          ideal(step.vp, step.vn, step.c_c, step.c_px, step.c_h, step.c_adc, step.c_f_code[16], 0.3 * PICO));
    check("step from 0.3 to 1.3 pF between the samples", step_sample[4],
          ideal(step.vp, step.vn, step.c_c, step.c_px, step.c_h, step.c_adc, step.c_f_code[16], 0.8 * PICO));
    check("1.3 pF after the step", step_sample[5],
          ideal(step.vp, step.vn, step.c_c, step.c_px, step.c_h, step.c_adc, step.c_f_code[16], 1.3 * PICO));
    check("step back to 0.3 pF before the first sample", step_sample[6],
          ideal(step.vp, step.vn, step.c_c, step.c_px, step.c_h, step.c_adc, step.c_f_code[16], 0.3 * PICO));

    // finite gbw: single-pole settling over the window from the swap to the hold opening
    beta = bandwidth.c_f_code[16] / (up_top + up_bot + bandwidth.c_pad_mass + bandwidth.c_array_total
                                     + bandwidth.c_ota_in);
    window = LOW_TIME - bandwidth.t_swap + bandwidth.t_hold_open;
    tau = 1.0 / (6.283185307179586 * bandwidth.gbw * beta);
    if (window / tau < 2.99999 || window / tau > 3.00001) begin
      $display("FAIL the bandwidth case gives a window of %f tau, not 3", window / tau);
      failures++;
    end
    expected = ideal(bandwidth.vp, bandwidth.vn, bandwidth.c_c, bandwidth.c_px, bandwidth.c_h,
                     bandwidth.c_adc, bandwidth.c_f_code[16], PICO)
               * (1.0 - $exp(-window / tau)) / (1.0 + 1.0 / (bandwidth.a0 * beta));
    check("finite gbw, 3 tau window", bandwidth_sample[PERIODS], expected);

    // finite a0
    beta = gain.c_f_code[16] / (up_top + up_bot + gain.c_pad_mass + gain.c_array_total + gain.c_ota_in);
    expected = ideal(gain.vp, gain.vn, gain.c_c, gain.c_px, gain.c_h, gain.c_adc, gain.c_f_code[16], PICO)
               / (1.0 + 1.0 / (gain.a0 * beta));
    check("finite a0", gain_sample[PERIODS], expected);

    // memory: the sample after the step keeps a share of the one before
    share = memory.c_h / (memory.c_c + memory.c_px + memory.c_h)
            * $exp(-(PERIOD - LOW_TIME - memory.t_drain + memory.t_settle)
                   / (memory.r_clamp * (memory.c_c + memory.c_px + memory.c_h)));
    if (share < 0.01) begin
      $display("FAIL the memory case keeps only %f of a sample", share);
      failures++;
    end
    expected = ideal(memory.vp, memory.vn, memory.c_c, memory.c_px, memory.c_h, memory.c_adc,
                     memory.c_f_code[16], PICO);
    check("memory, last sample at +1 pF", memory_sample[4], expected + share * memory_sample[3]);
    check("memory, first sample after the step to -1 pF", memory_sample[5],
          -expected + share * memory_sample[4]);
    check("memory, second sample after the step", memory_sample[6], -expected + share * memory_sample[5]);

    if (unknown == 0)
      $display("PASS every output finite and every phase known from the first sample on");
    failures += unknown;
  endtask

endmodule
