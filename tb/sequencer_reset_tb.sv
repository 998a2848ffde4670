// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real ClockPeriodNs = 1e3 / 16.3;
  localparam real ResetAtNs = 100.3;
  localparam real ResetWidthNs = 1000.0;
  localparam real RunNs = 5000.0;

  logic CLK = 1'b0;
  logic RST_N;
  logic START = 1'b0;
  logic SYNC = 1'b0;
  logic CMP = 1'b0;
  wire PARK, PARK_STATE, DONE, PASS, FAIL;

  sequencer dut (
      .CLK(CLK),
      .RST_N(RST_N),
      .START(START),
      .SYNC(SYNC),
      .CMP(CMP),
      .PARK(PARK),
      .PARK_STATE(PARK_STATE),
      .DONE(DONE),
      .PASS(PASS),
      .FAIL(FAIL)
  );

  always #(ClockPeriodNs / 2.0) CLK = ~CLK;

  // Mark each output that is ever x or z
  logic [4:0] unknown = '0;
  bit checking = 1'b0;
  wire [4:0] outputs = {PARK, PARK_STATE, DONE, PASS, FAIL};

  task automatic sample();
    for (int index = 0; index < 5; index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  always @(negedge CLK) if (checking) sample();

  function automatic int count(input logic [4:0] marks);
    count = 0;
    for (int index = 0; index < 5; index++) count += marks[index];
  endfunction

  initial begin
    int in_reset;

    $display("sequencer reset test, every register starts unknown");
    $display("outputs before reset %b", outputs);

    // Drive RST_N from x to low between CLK edges
    #(ResetAtNs) RST_N = 1'b0;
    checking = 1'b1;
    #1 sample();
    #(ResetWidthNs - 1);
    in_reset = count(unknown);
    $display("outputs in reset %b, %0d unknown", outputs, in_reset);

    // Release it and run CLK with START low
    RST_N = 1'b1;
    #(RunNs);
    checking = 1'b0;
    $display("outputs %0.0f us after release %b, %0d more unknown", RunNs / 1e3, outputs, count(unknown) - in_reset);
    $display("reset_unknown_outputs = %0d", count(unknown));
    $finish;
  end

endmodule
