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

  logic en_wake = 1'b0;
  real rf_i, rf_q;
  real if_enabled, if_wake, cm_enabled, cm_wake, idd_enabled, idd_wake, gain_enabled, gain_wake;
  logic cmp_enabled, cmp_wake;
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

  // Drive 919 MHz as its envelope about the 915 MHz LO
  always #(0.25) begin
    rf_i = PortVolts * $cos(2.0 * Pi * IfHz * 1e-9 * $realtime);
    rf_q = PortVolts * $sin(2.0 * Pi * IfHz * 1e-9 * $realtime);
  end

  initial begin
    record = $fopen("model.dat", "w");
    if (record == 0) $fatal(1, "model bench: cannot write model.dat");
    $fdisplay(record, "time port if gain_enabled gain_wake idd_wake if_cm_wake");
    #(EnableNs) en_wake = 1'b1;
  end

  // Record once a nanosecond, after the model's own step
  always #(RecordNs) begin
    #0.01;
    $fdisplay(record, "%e %e %e %e %e %e %e", 1e-9 * $realtime, rf_i, if_enabled, gain_enabled, gain_wake,
              idd_wake, cm_wake);
  end

  initial begin
    #(StopNs);
    $fclose(record);
    $display("model bench: %0.0f ns recorded, enable at %0.0f ns", StopNs, EnableNs);
    $finish;
  end

endmodule
