// Model bench: conversion and wake-up records
`timescale 1ns / 1ps

module model_bench;

  localparam real Pi = 3.141592653589793;
  localparam real IfHz = 4e6;
  localparam real RfHz = 919e6;
  localparam real PortVolts = 3.162e-3;
  localparam real EnableNs = 1000.0;
  localparam real StopNs = 7000.0;
  localparam real RecordNs = 1.0;
  localparam real ToneHz = 1e6;
  localparam real ToneEmf = 0.04;

  logic en_wake = 1'b0;
  real rf_i, rf_q;
  real if_enabled, if_wake, cm_enabled, cm_wake, idd_enabled, idd_wake, gain_enabled, gain_wake;
  logic cmp_enabled, cmp_wake;
  real tone = 0.0, if_parked, cm_parked, idd_parked, gain_parked;
  logic cmp_parked, sync = 1'b0;
  integer record;

  // same-corner block parameters, written by the model bench
  lnc_model #(
      .ENABLED_START(1),
      `include "model_params.svh"
  ) enabled (
      .EN(1'b1), .LO_ON(1'b1), .PARK(1'b0), .PARK_STATE(1'b0),
      .rf_i(rf_i), .rf_q(rf_q), .rf_hz(RfHz), .tone(0.0),
      .if_diff(if_enabled), .if_cm(cm_enabled), .idd(idd_enabled), .gain(gain_enabled), .CMP(cmp_enabled)
  );

  lnc_model #(
      .ENABLED_START(0),
      `include "model_params.svh"
  ) wake (
      .EN(en_wake), .LO_ON(1'b1), .PARK(1'b0), .PARK_STATE(1'b0),
      .rf_i(rf_i), .rf_q(rf_q), .rf_hz(RfHz), .tone(0.0),
      .if_diff(if_wake), .if_cm(cm_wake), .idd(idd_wake), .gain(gain_wake), .CMP(cmp_wake)
  );

  lnc_model #(
      .ENABLED_START(1),
      `include "model_params.svh"
  ) parked (
      .EN(1'b1), .LO_ON(1'b0), .PARK(1'b1), .PARK_STATE(1'b0),
      .rf_i(0.0), .rf_q(0.0), .rf_hz(RfHz), .tone(tone),
      .if_diff(if_parked), .if_cm(cm_parked), .idd(idd_parked), .gain(gain_parked), .CMP(cmp_parked)
  );

  // Drive the tester's tone, peaking at 250 ns + k us, and raise SYNC at each peak
  always #(0.25) tone = ToneEmf * $sin(2.0 * Pi * ToneHz * 1e-9 * $realtime);
  initial begin
    #250.0;
    forever begin
      sync = 1'b1;
      #500.0 sync = 1'b0;
      #500.0;
    end
  end

  // Drive 919 MHz as its envelope about the 915 MHz LO
  always #(0.25) begin
    rf_i = PortVolts * $cos(2.0 * Pi * IfHz * 1e-9 * $realtime);
    rf_q = PortVolts * $sin(2.0 * Pi * IfHz * 1e-9 * $realtime);
  end

  initial begin
    record = $fopen("model.dat", "w");
    if (record == 0) $fatal(1, "model bench: cannot write model.dat");
    $fdisplay(record, "time port if if_wake gain_enabled gain_wake idd_wake if_cm_wake tone if_parked sync cmp_parked");
    #(EnableNs) en_wake = 1'b1;
  end

  // Record once a nanosecond, after the model's own step
  always #(RecordNs) begin
    #0.01;
    $fdisplay(record, "%e %e %e %e %e %e %e %e %e %e %0d %0d", 1e-9 * $realtime, rf_i, if_enabled, if_wake,
              gain_enabled, gain_wake, idd_wake, cm_wake, tone, if_parked, sync, cmp_parked);
  end

  initial begin
    #(StopNs);
    $fclose(record);
    $display("model bench: %0.0f ns recorded, enable at %0.0f ns", StopNs, EnableNs);
    $finish;
  end

endmodule
