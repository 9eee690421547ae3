`timescale 1s/1fs

// out is nan until the first hold opening
module cds_sample_hold (
  input logic clamp, hold,
  input real ota_out,
  input real vcom, c_c, c_px, c_h, c_adc, r_clamp, adc_capture_gain,
  output real out = $bitstoreal(64'h7ff8_0000_0000_0000)
);

  real first = 0.0;
  real held = 0.0;
  real shared = 0.0;
  real memory = 0.0;
  realtime hold_closed_at = 0.0;
  logic clamp_was = 1'b1;
  logic hold_was = 1'b1;

  always @(clamp, hold) begin

    // hold closes on the clamped node
    if (hold && !hold_was) begin
      if (!clamp)
        $fatal(1, "the hold closes at %.9e s while the clamp is open", $realtime);
      shared = (held - vcom) * c_h / (c_c + c_px + c_h);
      hold_closed_at = $realtime;
    end

    // first sample
    if (!clamp && clamp_was) begin
      memory = shared * $exp(-($realtime - hold_closed_at) / (r_clamp * (c_c + c_px + c_h)));
      first = ota_out;
    end

    // second sample; the adc's release keeps adc_capture_gain of it
    if (!hold && hold_was) begin
      if (clamp_was)
        $fatal(1, "the hold opens at %.9e s while the clamp is closed", $realtime);
      held = vcom + memory + c_c / (c_c + c_px + c_h + c_adc) * (ota_out - first);
      out = vcom + adc_capture_gain * (held - vcom);
    end

    clamp_was = clamp;
    hold_was = hold;
  end

endmodule
