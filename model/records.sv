// Model records: gain across the band and two-tone intermodulation
`timescale 1ns / 1ps

module model_records;

  localparam real Pi = 3.141592653589793;
  localparam real IfHz = 4e6;
  localparam real SecondIfHz = 6e6;
  localparam real PortVolts = 3.162e-3;
  localparam real SegmentNs = 1500.0;
  localparam int BandPoints = 21;
  localparam real BandStartHz = 800e6;
  localparam real BandStepHz = 10e6;
  localparam int Levels = 13;
  localparam real LowestDbv = -58.0;
  localparam real LevelStepDb = 3.0;

  real rf_i = 0.0, rf_q = 0.0, rf_hz = 919e6, first = 0.0, second = 0.0;
  real if_diff, if_cm, idd, gain;
  logic cmp;
  int segment = 0;
  integer record;

  // same-corner block parameters, written by the model bench
  lnc_model #(
      .ENABLED_START(1),
      `include "model_params.svh"
  ) converter (
      .EN(1'b1), .LO_ON(1'b1), .PARK(1'b0), .PARK_STATE(1'b0),
      .rf_i(rf_i), .rf_q(rf_q), .rf_hz(rf_hz), .tone(0.0),
      .if_diff(if_diff), .if_cm(if_cm), .idd(idd), .gain(gain), .CMP(cmp)
  );

  // Drive each tone as its envelope about the LO, the second 2 MHz above the first
  always #(0.25) begin
    rf_i = first * $cos(2.0 * Pi * IfHz * 1e-9 * $realtime) + second * $cos(2.0 * Pi * SecondIfHz * 1e-9 * $realtime);
    rf_q = first * $sin(2.0 * Pi * IfHz * 1e-9 * $realtime) + second * $sin(2.0 * Pi * SecondIfHz * 1e-9 * $realtime);
  end

  always #(1.0) begin
    #0.01;
    $fdisplay(record, "%e %0d %e %e %e", 1e-9 * $realtime, segment, rf_hz, rf_i, if_diff);
  end

  initial begin
    record = $fopen("model_records.dat", "w");
    if (record == 0) $fatal(1, "model records: cannot write model_records.dat");
    $fdisplay(record, "time segment rf_hz port if");

    // one tone across 0.8 to 1.0 GHz, 4 MHz above the LO
    first = PortVolts;
    for (int point = 0; point < BandPoints; point++) begin
      rf_hz = BandStartHz + point * BandStepHz;
      #(SegmentNs) segment++;
    end

    // two equal tones at 919 and 921 MHz, 3 dB steps
    rf_hz = 920e6;
    for (int level = 0; level < Levels; level++) begin
      first = 10.0 ** ((LowestDbv + level * LevelStepDb) / 20.0);
      second = first;
      #(SegmentNs) segment++;
    end

    $fclose(record);
    $display("model records: %0d band points and %0d levels", BandPoints, Levels);
    $finish;
  end

endmodule
