// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real ClockPeriodNs = 1e3 / 16.3;
  localparam real ResetAtNs = 100.3;
  localparam real ResetWidthNs = 1000.0;
  localparam real SettleNs = 5.0;

  // Run past the 1024-cycle watchdog, with two STARTs
  localparam int RunCycles = 1300;
  localparam real FirstStartNs = 3000.0;
  localparam real SecondStartNs = 40000.0;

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

  // Every flip-flop of the view under test, as state_bits
  `include "flops.svh"

  always #(ClockPeriodNs / 2.0) CLK = ~CLK;

  // Toggle SYNC at 1 MHz and CMP on a pseudo-random pattern, asynchronous to CLK
  always #500 SYNC = ~SYNC;
  int cmp_seed = 11;
  always #(137.0) CMP = 1'($urandom(cmp_seed) & 1);

  // Mark each output and each flip-flop that is ever x or z
  logic [4:0] unknown = '0;
  logic [StateBits-1:0] unknown_state = '0;
  bit checking = 1'b0;
  wire [4:0] outputs = {PARK, PARK_STATE, DONE, PASS, FAIL};

  task automatic sample();
    for (int index = 0; index < 5; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    for (int index = 0; index < StateBits; index++)
      if (state_bits[index] !== 1'b0 && state_bits[index] !== 1'b1) unknown_state[index] = 1'b1;
  endtask

  always @(negedge CLK) if (checking) sample();

  function automatic int count(input logic [StateBits-1:0] marks);
    count = 0;
    for (int index = 0; index < StateBits; index++) count += marks[index];
  endfunction

  initial begin
    int in_reset, state_in_reset;
    string prefix;

    if (!$value$plusargs("prefix=%s", prefix)) prefix = "";
    $display("sequencer reset test, %0d flip-flops, every register starts unknown", StateBits);
    $display("outputs before reset %b", outputs);

    // Drive RST_N from x to low between CLK edges, and check from a few cell delays later
    #(ResetAtNs) RST_N = 1'b0;
    #(SettleNs);
    checking = 1'b1;
    sample();
    #(ResetWidthNs - SettleNs);
    in_reset = count(StateBits'(unknown));
    state_in_reset = count(unknown_state);
    $display("in reset: outputs %b, %0d unknown outputs, %0d unknown flip-flops", outputs, in_reset, state_in_reset);

    // Release it, press START twice and run past the watchdog
    RST_N = 1'b1;
    fork
      begin
        #(FirstStartNs) START = 1'b1;
        #1000 START = 1'b0;
        #(SecondStartNs - FirstStartNs - 1000) START = 1'b1;
        #1000 START = 1'b0;
      end
    join_none
    repeat (RunCycles) @(posedge CLK);
    #(SettleNs) sample();
    checking = 1'b0;
    $display("%0d cycles after release: outputs %b, %0d unknown outputs, %0d unknown flip-flops", RunCycles, outputs,
             count(StateBits'(unknown)), count(unknown_state));
    for (int index = 0; index < StateBits; index++)
      if (unknown_state[index]) $display("unknown flip-flop %s", state_name(index));
    $display("%sreset_unknown_outputs = %0d", prefix, count(StateBits'(unknown)));
    $display("%sreset_unknown_state = %0d", prefix, count(unknown_state));
    $finish;
  end

endmodule
