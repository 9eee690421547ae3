`timescale 1s/1fs

module tb_dowsecv_model;

  localparam int PERIODS = 8;
  localparam real PERIOD = 16e-6;
  localparam real LOW_TIME = 8e-6;
  localparam real PICO = 1e-12;
  localparam real TOLERANCE = 1e-9;

  logic clk = 1'b1;

  // plates held apart by +-1 pF, both signs
  real up_top = 20.5 * PICO, up_bot = 19.5 * PICO, up_out;
  real down_top = 19.5 * PICO, down_bot = 20.5 * PICO, down_out;
  dowsecv_model #(.PLUSARG("ideal")) up (
    .clk, .offset(6'd0), .gain(5'd31), .c_top(up_top), .c_bot(up_bot), .out(up_out),
    .reset(), .clamp(), .hold(), .transfer()
  );
  dowsecv_model #(.PLUSARG("ideal")) down (
    .clk, .offset(6'd0), .gain(5'd31), .c_top(down_top), .c_bot(down_bot), .out(down_out),
    .reset(), .clamp(), .hold(), .transfer()
  );

  // offset trim alone, both signs
  real level_plates = 20.0 * PICO, add_out, subtract_out;
  dowsecv_model #(.PLUSARG("ideal")) add (
    .clk, .offset(6'd14), .gain(5'd0), .c_top(level_plates), .c_bot(level_plates), .out(add_out),
    .reset(), .clamp(), .hold(), .transfer()
  );
  dowsecv_model #(.PLUSARG("ideal")) subtract (
    .clk, .offset({1'b1, 5'd14}), .gain(5'd0), .c_top(level_plates), .c_bot(level_plates),
    .out(subtract_out), .reset(), .clamp(), .hold(), .transfer()
  );

  // C_T - C_B steps from 0.3 to 1.3 pF between the clamp and the hold of period 4, and back
  // between the reset and the clamp of period 6
  real step_top = 20.15 * PICO, step_bot = 19.85 * PICO, step_out;
  dowsecv_model #(.PLUSARG("ideal")) step (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(step_top), .c_bot(step_bot), .out(step_out),
    .reset(), .clamp(), .hold(), .transfer()
  );

  // finite gbw, finite a0, and a slow clamp that leaves sample memory
  real bandwidth_out, gain_out;
  dowsecv_model #(.PLUSARG("bandwidth")) bandwidth (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(up_top), .c_bot(up_bot), .out(bandwidth_out),
    .reset(), .clamp(), .hold(), .transfer()
  );
  dowsecv_model #(.PLUSARG("gain")) gain (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(up_top), .c_bot(up_bot), .out(gain_out),
    .reset(), .clamp(), .hold(), .transfer()
  );
  real memory_top = 20.5 * PICO, memory_bot = 19.5 * PICO, memory_out;
  dowsecv_model #(.PLUSARG("memory")) memory (
    .clk, .offset(6'd0), .gain(5'd16), .c_top(memory_top), .c_bot(memory_bot), .out(memory_out),
    .reset(), .clamp(), .hold(), .transfer()
  );

  real up_sample [1:PERIODS], down_sample [1:PERIODS], add_sample [1:PERIODS];
  real subtract_sample [1:PERIODS], step_sample [1:PERIODS], bandwidth_sample [1:PERIODS];
  real gain_sample [1:PERIODS], memory_sample [1:PERIODS];
  int failures = 0;
  int unknown = 0;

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

    for (int n = 1; n <= PERIODS; n++) begin
      #(n * PERIOD - LOW_TIME - $realtime) clk = 1'b0;
      #(n * PERIOD - $realtime) clk = 1'b1;
      #((n + 1) * PERIOD - LOW_TIME - $realtime);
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
    verify();

    if (failures > 0)
      $fatal(1, "%0d of the model's known answers failed", failures);
    $display("@@pass");
    $finish;
  end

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
