`timescale 1s/1fs

module dowsecv_model #(
  parameter string PLUSARG = "parameters"
) (
  input logic clk,
  input logic [5:0] offset,
  input logic [4:0] gain,
  input logic self_test, self_test_down,
  input real c_top, c_bot,
  output real out,
  output wire reset, clamp, hold, transfer,
  output real mass,
  output real top_start, top_target, top_tau, top_since,
  output real bot_start, bot_target, bot_tau, bot_since
);

  import dowsecv_parameters::*;

  real setting [COUNT];
  real vp, vn, vcom, c_array_total, c_pad_mass, a0, gbw, c_ota_in;
  real c_c, c_px, c_h, c_adc, r_clamp, adc_capture_gain;
  real t_reset_open, t_settle, t_swap, t_hold_open, t_return, t_reset_close, t_drain;
  real t_top_release, t_top_pull, t_top_pull_end, t_top_return, t_top_restore;
  real t_bot_release, t_bot_pull, t_bot_pull_end, t_bot_return, t_bot_restore;
  real tau_top_pull, tau_top_return, tau_bot_pull, tau_bot_return;
  real c_f_code [0:31];
  real c_ofs_code [0:31];

  task automatic load();
    string file, line, name, extra;
    int fd, status, line_number, position;
    bit given [COUNT];
    real value;
    string missing;

    file = named_file(PLUSARG, "parameter");
    fd = opened(file, "parameter");

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      line = without_comment(line);
      name = "";
      status = $sscanf(line, "%s %g %s", name, value, extra);
      if (status <= 0 || name == "")
        continue;

      position = index(name);
      if (position < 0)
        $fatal(1, "%s line %0d: unknown parameter %s", file, line_number, name);
      if (given[position])
        $fatal(1, "%s line %0d: parameter %s is repeated", file, line_number, name);
      if (status != 2 || !finite(value))
        $fatal(1, "%s line %0d: parameter %s needs one finite value", file, line_number, name);
      setting[position] = value;
      given[position] = 1'b1;
    end
    $fclose(fd);

    missing = "";
    for (int i = 0; i < COUNT; i++)
      if (!given[i]) missing = {missing, " ", names[i]};
    if (missing != "")
      $fatal(1, "%s: missing parameters:%s", file, missing);

    // only the reference levels may be negative
    for (int i = 0; i < COUNT; i++)
      if (setting[i] < 0 && names[i] != "vp" && names[i] != "vn" && names[i] != "vcom")
        $fatal(1, "%s: parameter %s is negative", file, names[i]);
  endtask

  function automatic real value(input string name);
    if (index(name) < 0)
      $fatal(1, "the model reads %s, which is not in the parameter list", name);
    return setting[index(name)];
  endfunction

  initial begin
    load();

    vp = value("vp");
    vn = value("vn");
    vcom = value("vcom");
    for (int code = 0; code < 32; code++) begin
      c_f_code[code] = value($sformatf("c_f%0d", code));
      c_ofs_code[code] = value($sformatf("c_ofs%0d", code));
    end
    c_array_total = value("c_array_total");
    c_pad_mass = value("c_pad_mass");
    a0 = value("a0");
    gbw = value("gbw");
    c_ota_in = value("c_ota_in");
    c_c = value("c_c");
    c_px = value("c_px");
    c_h = value("c_h");
    c_adc = value("c_adc");
    r_clamp = value("r_clamp");
    adc_capture_gain = value("adc_capture_gain");
    t_reset_open = value("t_reset_open");
    t_settle = value("t_settle");
    t_swap = value("t_swap");
    t_hold_open = value("t_hold_open");
    t_return = value("t_return");
    t_reset_close = value("t_reset_close");
    t_drain = value("t_drain");
    t_top_release = value("t_top_release");
    t_top_pull = value("t_top_pull");
    t_top_pull_end = value("t_top_pull_end");
    t_top_return = value("t_top_return");
    t_top_restore = value("t_top_restore");
    t_bot_release = value("t_bot_release");
    t_bot_pull = value("t_bot_pull");
    t_bot_pull_end = value("t_bot_pull_end");
    t_bot_return = value("t_bot_return");
    t_bot_restore = value("t_bot_restore");
    tau_top_pull = value("tau_top_pull");
    tau_top_return = value("tau_top_return");
    tau_bot_pull = value("tau_bot_pull");
    tau_bot_return = value("tau_bot_return");
    order("top", t_top_release, t_top_pull, t_top_pull_end, t_top_return);
    order("bottom", t_bot_release, t_bot_pull, t_bot_pull_end, t_bot_return);
  end

  // the plate leaves its reference, is pulled, floats and returns, in that order
  task automatic order(input string plate, input real leaves, pulled, pull_end, returns);
    if (!(leaves <= pulled && pulled < pull_end && pull_end <= returns))
      $fatal(1, "the %s plate's self-test window is out of order: %.4g, %.4g, %.4g, %.4g s", plate,
             leaves, pulled, pull_end, returns);
  endtask

  logic top_release, top_pull, top_return, bot_release, bot_pull, bot_return;
  phase_generator phases (
    .clk, .self_test, .self_test_down,
    .t_reset_open, .t_settle, .t_swap, .t_hold_open, .t_return, .t_reset_close, .t_drain,
    .t_top_release, .t_top_pull, .t_top_pull_end, .t_top_return, .t_top_restore,
    .t_bot_release, .t_bot_pull, .t_bot_pull_end, .t_bot_return, .t_bot_restore,
    .reset, .clamp, .hold, .transfer,
    .top_release, .top_pull, .top_return, .bot_release, .bot_pull, .bot_return
  );

  // The ota acts on the phases one delta after they are published and the sample-and-hold one
  // delta after the ota. A testbench that sets c_top and c_bot on a published phase change is
  // therefore seen at that instant, and every sample reads the ota of its own instant.
  logic [3:0] sensed = 4'b1110;
  logic [3:0] sampled = 4'b1110;
  always @(reset, clamp, hold, transfer) sensed <= {reset, clamp, hold, transfer};
  always @(sensed) sampled <= sensed;

  real top, bot, trim;
  excitation plates (
    .transfer, .sign(offset[5]), .top_release, .top_pull, .top_return, .bot_release, .bot_pull,
    .bot_return, .vp, .vn, .tau_top_pull, .tau_top_return, .tau_bot_pull, .tau_bot_return,
    .top, .bot, .trim, .top_start, .top_target, .top_tau, .top_since,
    .bot_start, .bot_target, .bot_tau, .bot_since
  );

  // the reset loop and the transfer's virtual ground hold the summing node at vcom
  assign mass = vcom;

  real c_f, c_ofs, c_total;
  cap_array array (
    .gain, .offset(offset[4:0]), .c_f_code, .c_ofs_code, .c_array_total, .c_f, .c_ofs, .c_total
  );

  real ota_out;
  ota amplifier (
    .reset(sensed[3]), .clamp(sensed[2]), .hold(sensed[1]), .transfer(sensed[0]),
    .top, .bot, .trim, .c_top, .c_bot, .c_ofs, .c_f, .c_array_total(c_total), .c_pad_mass,
    .c_ota_in, .a0, .gbw, .vcom, .out(ota_out)
  );

  cds_sample_hold sampler (
    .clamp(sampled[2]), .hold(sampled[1]), .ota_out, .vcom, .c_c, .c_px, .c_h, .c_adc, .r_clamp,
    .adc_capture_gain, .out
  );

endmodule
