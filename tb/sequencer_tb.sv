// Sequencer self-test against the converter model
`timescale 1ns / 1ps

package selftest_bench;

  localparam real Pi = 3.141592653589793;
  localparam real ClockPeriodNs = 1e3 / 16.3;
  localparam real ToneHz = 1e6;
  localparam real ToneEmf = 0.04;

  // Hold the watchdog to 512 cycles after START is seen
  localparam int TimeoutCycles = 512;
  localparam real TimeoutNs = TimeoutCycles * ClockPeriodNs;

endpackage

module selftest_case #(
    parameter string NAME = "good",
    parameter string EXPECT = "PASS",
    parameter string SCENARIO = "plain",
    parameter bit SYNC_PRESENT = 1,
    parameter real CLOCK_PHASE = 0.0,
    parameter real START_OFFSET_NS = 0.0,
    parameter bit BIAS_STARTS = 1,
    parameter logic DEAD_CMP = 1'b0,
    parameter int OPEN_SWITCH_STATE = -1,
    parameter real PARK_GAIN_A = 1.0,
    parameter real PARK_GAIN_B = 1.0
) (
    input  real  tone,
    input  logic tester_sync,
    output logic finished,
    output logic failed,
    output int   cycles
);

  import selftest_bench::*;

  localparam real MarginV = 0.020;
  localparam real EnableNs = 1000.0;
  localparam real StartWidthNs = 1000.0;
  localparam real HoldNs = 2000.0;

  // Start 5 us after EN, over ten of the model's 435 ns LNA lags
  localparam real StartDelayNs = 5000.0;

  typedef enum {
    PASSED,
    FAILED,
    MARGINAL,
    UNFINISHED,
    UNCLEAR
  } verdict_t;

  typedef enum {
    IDLE,
    IN_A,
    IN_B,
    ENDED
  } progress_t;

  logic CLK, RST_N, START, EN, CMP;
  logic PARK, PARK_STATE, DONE, PASS, FAIL;
  wire SYNC = SYNC_PRESENT ? tester_sync : 1'b0;

  real rf_zero = 0.0;
  real rf_hz = 919e6;
  real if_diff, if_cm, idd, gain;

  lnc_model #(
      .BIAS_STARTS(BIAS_STARTS),
      .DEAD_CMP(DEAD_CMP),
      .OPEN_SWITCH_STATE(OPEN_SWITCH_STATE),
      .PARK_GAIN_A(PARK_GAIN_A),
      .PARK_GAIN_B(PARK_GAIN_B)
  ) model (
      .EN(EN),
      .LO_ON(1'b0),
      .PARK(PARK),
      .PARK_STATE(PARK_STATE),
      .rf_i(rf_zero),
      .rf_q(rf_zero),
      .rf_hz(rf_hz),
      .tone(tone),
      .if_diff(if_diff),
      .if_cm(if_cm),
      .idd(idd),
      .gain(gain),
      .CMP(CMP)
  );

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

  // Run CLK from absolute edge times, so it keeps 16.3 MHz against SYNC without rounding drift
  initial begin
    CLK = 1'b0;
    for (longint edge_index = 0;; edge_index++) begin
      #(CLOCK_PHASE * ClockPeriodNs + edge_index * ClockPeriodNs / 2.0 - $realtime);
      CLK = ~CLK;
    end
  end

  // Count CLK cycles since the last START
  int elapsed = 0;
  always @(posedge CLK) elapsed <= elapsed + 1;

  // Keep the first breach for the report
  progress_t progress = IDLE;
  bit started = 1'b0;
  bit restart_allowed = 1'b0;
  bit monitor_on = 1'b0;
  int errors = 0;
  string first_error = "";

  task automatic breach(input string text);
    if (errors == 0) first_error = text;
    errors++;
  endtask

  // Follow PARK and PARK_STATE through A then B, with no verdict before DONE
  // Unknowns are found by a reduction XOR, because Icarus 13's $isunknown reports a concatenation of
  // known variables as unknown.
  always @(negedge CLK) begin
    if (monitor_on && RST_N === 1'b1) begin
      if ((^{PARK, PARK_STATE, DONE, PASS, FAIL}) === 1'bx) breach("unknown output");
      else if (!DONE && (PASS || FAIL)) breach("verdict before DONE");
      else if (PARK && DONE) breach("PARK held with DONE");
      else if ((PARK || DONE) && !started) breach("output high without START");
      else if (PARK && !PARK_STATE) begin
        if (progress == IN_B && !restart_allowed) breach("PARK_STATE back to A");
        if (progress == IN_B) restart_allowed = 1'b0;
        progress = IN_A;
      end else if (PARK && PARK_STATE) begin
        if (progress != IN_A && progress != IN_B) breach("state B before state A");
        progress = IN_B;
      end else if (DONE) begin
        if (progress == IN_A && SYNC_PRESENT) breach("DONE without state B");
        progress = ENDED;
      end else if (progress == IN_A || progress == IN_B) begin
        breach("PARK fell before DONE");
      end
    end
  end

  // Check every output low while reset is applied
  always @(negedge CLK or negedge RST_N) begin
    if (monitor_on && RST_N === 1'b0) begin
      #1;
      if ({PARK, PARK_STATE, DONE, PASS, FAIL} !== 5'b0) breach("output high in reset");
    end
  end

  // Give START as the tester does, asynchronous to CLK
  task automatic press_start();
    START = 1'b1;
    started = 1'b1;
    elapsed = 0;
    #(StartWidthNs) START = 1'b0;
  endtask

  // Wait for DONE or for state B, with a bound in simulated time
  task automatic wait_for(input bit for_done, input real bound_ns, output bit seen);
    real deadline;
    deadline = $realtime + bound_ns;
    seen = 1'b0;
    while (!seen && $realtime < deadline) begin
      @(negedge CLK);
      seen = for_done ? (DONE === 1'b1) : (PARK_STATE === 1'b1);
    end
  endtask

  // Predict the verdict, from the model's parked IF peak when asked
  task automatic predict(output verdict_t expected, output string detail);
    real rc_s, peak;
    detail = "";
    if (EXPECT == "PASS") expected = PASSED;
    else if (EXPECT == "FAIL") expected = FAILED;
    else begin
      rc_s = model.R_LOAD * model.C_LOAD;
      peak = ToneEmf * model.G_PARK * model.R_LOAD * model.A_IF * (PARK_GAIN_A < PARK_GAIN_B ? PARK_GAIN_A : PARK_GAIN_B)
          / $sqrt(1.0 + (2.0 * Pi * ToneHz * rc_s) ** 2);
      $sformat(detail, "parked peak %0.1f mV, V_TH %0.1f mV", 1e3 * peak, 1e3 * model.V_TH);
      if (peak < model.V_TH) expected = FAILED;
      else if (peak > model.V_TH + MarginV) expected = PASSED;
      else expected = MARGINAL;
    end
  endtask

  function automatic string label(input verdict_t verdict);
    case (verdict)
      PASSED: return "PASS";
      FAILED: return "FAIL";
      MARGINAL: return "marginal";
      UNFINISHED: return "none";
      default: return "no verdict";
    endcase
  endfunction

  initial begin
    verdict_t expected, seen;
    string detail;
    bit reached;

    finished = 1'b0;
    failed = 1'b0;
    cycles = 0;
    predict(expected, detail);

    // Power up in reset, then enable the converter
    // RST_N falls from x after 10 ns, because a fall at time zero can come before the flip-flops wait for it.
    START = 1'b0;
    EN = 1'b0;
    #10 RST_N = 1'b0;
    monitor_on = 1'b1;
    #490 RST_N = 1'b1;
    #(EnableNs - 500) EN = 1'b1;

    #(StartDelayNs + START_OFFSET_NS);
    fork
      press_start();
    join_none

    case (SCENARIO)
      "restart": begin
        // Start again in state B and expect state A within the synchroniser's delay
        wait_for(1'b0, 2 * TimeoutNs, reached);
        if (!reached) breach("state B never reached");
        #1000;
        restart_allowed = 1'b1;
        fork
          press_start();
        join_none
        repeat (6) @(negedge CLK);
        if (!(PARK === 1'b1 && PARK_STATE === 1'b0 && DONE === 1'b0)) breach("no restart in state A");
      end

      "restart_early": begin
        // Start again before the time-out, which must then count from the second START
        #(0.25 * TimeoutNs);
        if (DONE !== 1'b0) breach("DONE before the time-out");
        fork
          press_start();
        join_none
      end

      "reset": begin
        // Reset during state A's checks, then start afresh
        #3210;
        RST_N = 1'b0;
        progress = IDLE;
        started = 1'b0;
        #1000 RST_N = 1'b1;
        #2000;
        fork
          press_start();
        join_none
      end

      default: ;
    endcase

    // Wait for the verdict and hold it a little longer
    wait_for(1'b1, 2 * TimeoutNs, reached);
    cycles = elapsed;
    if (!reached) seen = UNFINISHED;
    else if (PASS === 1'b1 && FAIL === 1'b0) seen = PASSED;
    else if (PASS === 1'b0 && FAIL === 1'b1) seen = FAILED;
    else seen = UNCLEAR;
    if (reached) begin
      #(HoldNs);
      if (!(DONE === 1'b1 && PASS === (seen == PASSED) && FAIL === (seen == FAILED))) breach("verdict not held");
    end

    // Hold the watchdog to its length
    if (!SYNC_PRESENT && reached && (cycles < TimeoutCycles || cycles > TimeoutCycles + 4))
      breach($sformatf("time-out after %0d cycles", cycles));

    // Judge and report the case
    if (expected == MARGINAL) failed = !(seen == PASSED || seen == FAILED);
    else failed = (seen != expected);
    if (errors != 0) begin
      failed = 1'b1;
      detail = first_error;
    end
    $display("%-20s expected %-9s seen %-10s cycles %4d  %-4s %s", NAME, label(expected), label(seen), cycles,
             failed ? "fail" : "pass", detail);
    monitor_on = 1'b0;
    finished = 1'b1;
  end

endmodule

module sequencer_tb;

  import selftest_bench::*;

  localparam int Cases = 15;
  localparam int GoodCases = 5;
  localparam real BoundNs = 200000.0;

  real tone = 0.0;
  logic sync = 1'b0;
  wire [Cases-1:0] finished, failed;
  int cycles[Cases];

  // Drive the tester's tone, peaking at 250 ns, on the model's time step
  always #0.25 tone = ToneEmf * $sin(2.0 * Pi * $realtime / 1000.0);

  // Raise SYNC at each positive peak of the tone
  initial begin
    #250;
    forever begin
      sync = 1'b1;
      #500 sync = 1'b0;
      #500;
    end
  end

  // List the cases, good parts first
  // CLK and SYNC edges realign every 10 us on a 3.07 ns grid, so the clock phases step by 0.21 of a period to
  // reach five points of that grid across the whole period. START at 250 ns meets a SYNC edge in the same cycle,
  // which misses that edge and gives the longest sequence.
  selftest_case #(.NAME("good_phase_0.00"), .CLOCK_PHASE(0.00), .START_OFFSET_NS(0)) good_0 (
      tone, sync, finished[0], failed[0], cycles[0]);
  selftest_case #(.NAME("good_phase_0.21"), .CLOCK_PHASE(0.21), .START_OFFSET_NS(250)) good_1 (
      tone, sync, finished[1], failed[1], cycles[1]);
  selftest_case #(.NAME("good_phase_0.42"), .CLOCK_PHASE(0.42), .START_OFFSET_NS(500)) good_2 (
      tone, sync, finished[2], failed[2], cycles[2]);
  selftest_case #(.NAME("good_phase_0.63"), .CLOCK_PHASE(0.63), .START_OFFSET_NS(250)) good_3 (
      tone, sync, finished[3], failed[3], cycles[3]);
  selftest_case #(.NAME("good_phase_0.84"), .CLOCK_PHASE(0.84), .START_OFFSET_NS(750)) good_4 (
      tone, sync, finished[4], failed[4], cycles[4]);
  selftest_case #(.NAME("open_switch_a"), .EXPECT("FAIL"), .OPEN_SWITCH_STATE(0)) open_a (
      tone, sync, finished[5], failed[5], cycles[5]);
  selftest_case #(.NAME("open_switch_b"), .EXPECT("FAIL"), .OPEN_SWITCH_STATE(1), .CLOCK_PHASE(0.5)) open_b (
      tone, sync, finished[6], failed[6], cycles[6]);
  selftest_case #(.NAME("dead_bias_cmp_low"), .EXPECT("FAIL"), .BIAS_STARTS(0), .DEAD_CMP(1'b0)) dead_low (
      tone, sync, finished[7], failed[7], cycles[7]);
  selftest_case #(.NAME("dead_bias_cmp_x"), .EXPECT("FAIL"), .BIAS_STARTS(0), .DEAD_CMP(1'bx)) dead_x (
      tone, sync, finished[8], failed[8], cycles[8]);
  selftest_case #(.NAME("half_gain_a"), .EXPECT("MODEL"), .PARK_GAIN_A(0.5)) half_a (
      tone, sync, finished[9], failed[9], cycles[9]);
  selftest_case #(.NAME("half_gain_b"), .EXPECT("MODEL"), .PARK_GAIN_B(0.5), .CLOCK_PHASE(0.33)) half_b (
      tone, sync, finished[10], failed[10], cycles[10]);
  selftest_case #(.NAME("no_sync"), .EXPECT("FAIL"), .SYNC_PRESENT(0)) no_sync (
      tone, sync, finished[11], failed[11], cycles[11]);
  selftest_case #(.NAME("no_sync_restart"), .EXPECT("FAIL"), .SYNC_PRESENT(0), .SCENARIO("restart_early")) no_sync_again (
      tone, sync, finished[12], failed[12], cycles[12]);
  selftest_case #(.NAME("restart_in_b"), .SCENARIO("restart"), .CLOCK_PHASE(0.71)) restart (
      tone, sync, finished[13], failed[13], cycles[13]);
  selftest_case #(.NAME("reset_in_a"), .SCENARIO("reset"), .CLOCK_PHASE(0.17)) reset (
      tone, sync, finished[14], failed[14], cycles[14]);

  initial begin
    int longest, failures;
    bit short_enough;

    $display("sequencer self-test bench, %0d cases and the watchdog margin, time-out %0d cycles", Cases,
             TimeoutCycles);

    // Hold the longest good sequence to half the time-out
    wait (&finished[GoodCases-1:0] === 1'b1);
    longest = 0;
    for (int index = 0; index < GoodCases; index++) if (cycles[index] > longest) longest = cycles[index];
    short_enough = longest <= TimeoutCycles / 2;
    $display("%-20s expected %-9s seen %-10s cycles %4d  %-4s longest good sequence", "watchdog_margin",
             $sformatf("<%0d", TimeoutCycles / 2 + 1), $sformatf("%0d", longest), longest,
             short_enough ? "pass" : "fail");

    // End when every case has ended, or at the bound
    fork
      wait (&finished === 1'b1);
      #(BoundNs);
    join_any
    failures = short_enough ? 0 : 1;
    for (int index = 0; index < Cases; index++) begin
      if (finished[index] !== 1'b1) $display("case %0d did not end by %0.0f us", index, BoundNs / 1e3);
      if (finished[index] !== 1'b1 || failed[index] !== 1'b0) failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
