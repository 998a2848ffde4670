// Model comparator check
`timescale 1ns / 1ps

module model_comparator_tb;

  localparam real Pi = 3.141592653589793;
  localparam real Peak = 0.04 * 0.01 * 1000.0;

  real tone = 0.0;
  logic near, clear, low_fall;
  int near_rises = 0;
  real rise_at = -1.0, fall_at = -1.0, low_fall_at = -1.0;

  // Drive a parked model with no high-pass and a negligible load pole, so the IF is the tone's own phase
  lnc_model #(
      .ENABLED_START(1), .G_PARK(0.01), .PARK_HP_HZ(0.0), .R_LOAD(1000.0), .C_LOAD(1e-18), .A_IF(1.0),
      .V_TRIP(Peak / 1.01), .V_HYST(0.0), .CMP_RISE_NS(150.0), .CMP_FALL_NS(40.0)
`ifdef WRONG_SETTING
      , .ISET(2'b00)
`endif
  ) near_model (
      .EN(1'b1), .LO_ON(1'b0), .PARK(1'b1), .PARK_STATE(1'b0), .rf_i(0.0), .rf_q(0.0), .rf_hz(919e6),
      .tone(tone), .if_diff(), .if_cm(), .idd(), .gain(), .CMP(near)
  );

  lnc_model #(
      .ENABLED_START(1), .G_PARK(0.01), .PARK_HP_HZ(0.0), .R_LOAD(1000.0), .C_LOAD(1e-18), .A_IF(1.0),
      .V_TRIP(Peak / 1.2), .V_HYST(0.0), .CMP_RISE_NS(150.0), .CMP_FALL_NS(40.0), .STEP_NS(2.0)
  ) clear_model (
      .EN(1'b1), .LO_ON(1'b0), .PARK(1'b1), .PARK_STATE(1'b0), .rf_i(0.0), .rf_q(0.0), .rf_hz(919e6),
      .tone(tone), .if_diff(), .if_cm(), .idd(), .gain(), .CMP(clear)
  );

  // Fall through V_TRIP - V_HYST, at half the peak
  lnc_model #(
      .ENABLED_START(1), .G_PARK(0.01), .PARK_HP_HZ(0.0), .R_LOAD(1000.0), .C_LOAD(1e-18), .A_IF(1.0),
      .V_TRIP(Peak / 1.2), .V_HYST(Peak / 1.2 - Peak / 2.0), .CMP_RISE_NS(150.0), .CMP_FALL_NS(40.0),
      .STEP_NS(2.0)
  ) hysteresis_model (
      .EN(1'b1), .LO_ON(1'b0), .PARK(1'b1), .PARK_STATE(1'b0), .rf_i(0.0), .rf_q(0.0), .rf_hz(919e6),
      .tone(tone), .if_diff(), .if_cm(), .idd(), .gain(), .CMP(low_fall)
  );

  // Drive the tone peaking at 250 ns + k us
  always #0.25 tone = 0.04 * $sin(2.0 * Pi * $realtime / 1000.0);

  // Count and time edges in the last periods
  always @(posedge near) if ($realtime > 2000.0) near_rises++;
  always @(posedge clear) if ($realtime > 2000.0) rise_at = $realtime;
  always @(negedge clear) if ($realtime > 2000.0) fall_at = $realtime;
  always @(negedge low_fall) if ($realtime > 2000.0) low_fall_at = $realtime;

  initial begin
    #5000.0;
    $display("near_rises = %0d", near_rises);
    $display("pulse_start_ns = %0.3f", rise_at - 4250.0);
    $display("pulse_end_ns = %0.3f", fall_at - 4250.0);
    $display("hysteresis_end_ns = %0.3f", low_fall_at - 4250.0);
    $finish;
  end

endmodule
