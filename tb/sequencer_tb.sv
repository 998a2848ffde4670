// Sequencer self-test against the converter model
`timescale 1ns / 1ps

`include "corners.svh"

package selftest_bench;

  localparam real Pi = 3.141592653589793;
  localparam real ToneHz = 1e6;
  localparam real ToneEmf = 0.04;
  localparam real SyncPeriodNs = 1000.0;

  // Step the model and the tone every nanosecond
  // The model places each comparator edge between two steps, so its delays hold at this step.
  localparam real StepNs = 1.0;

  // Hold the watchdog to 1024 cycles after START is seen
  localparam int TimeoutCycles = 1024;

  // Model parameter sets, the defaults for the fault cases
  localparam int Defaults = 0, Tt = 1, SsCold = 2, SsHot = 3, FfHot = 4;

  // Scenarios and SYNC glitches
  localparam int Plain = 0, Restart = 1, RestartEarly = 2, ResetInA = 3, StartHeld = 4, ResetHeld = 5;
  localparam int NoGlitch = 0, GlitchHigh = 1, GlitchLow = 2;

  // Each case enters its name, kind and CLK here
  localparam int MaxCases = 64;
  string case_names[MaxCases];
  bit case_good[MaxCases];
  real case_mhz[MaxCases];

endpackage

module selftest_case #(
    parameter int INDEX = 0,
    parameter string NAME = "good",
    parameter bit GOOD = 1,
    parameter string EXPECT = "PASS",
    parameter int SCENARIO = 0,
    parameter int CORNER = 0,
    parameter real CLOCK_MHZ = 16.3,
    parameter real CLOCK_PHASE = 0.0,
    parameter real START_OFFSET_NS = 0.0,
    parameter real START_WIDTH_NS = 1000.0,
    parameter bit SYNC_PRESENT = 1,
    parameter real SYNC_SHIFT_NS = 0.0,
    parameter real SYNC_PERIOD_NS = selftest_bench::SyncPeriodNs,
    parameter int SYNC_GLITCH = 0,
    parameter real SYNC_DROP_NS = -1.0,
    parameter bit BIAS_STARTS = 1,
    parameter logic DEAD_CMP = 1'b0,
    parameter int OPEN_SWITCH_STATE = -1,
    parameter real PARK_GAIN_A = 1.0,
    parameter real PARK_GAIN_B = 1.0
) (
    input  real  tone,
    output logic finished,
    output logic failed,
    output int   cycles
);

  import selftest_bench::*;

  localparam real ClockPeriodNs = 1e3 / CLOCK_MHZ;
  localparam real TimeoutNs = TimeoutCycles * ClockPeriodNs;
  localparam real MarginV = 0.020;
  localparam real EnableNs = 1000.0;
  localparam real HoldNs = 2000.0;
  localparam real GlitchNs = 20.0;

  // Allow a few unit cell delays at gate level
  localparam real SettleNs = 5.0;

  // Watch for a test that should not start over a few SYNC periods, where PARK would rise within a few CLK
  localparam real HeldNs = 5000.0;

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

  logic CLK, RST_N, START, EN, SYNC, CMP, model_cmp;
  logic PARK, PARK_STATE, DONE, PASS, FAIL;

  real rf_zero = 0.0;
  real rf_hz = 919e6;
  real if_diff, if_cm, idd, gain;

  // Take the corner's parameter set, or the model's defaults for the fault cases
  if (CORNER == Tt) begin : corner
    lnc_model #(`LNC_TT, .STEP_NS(StepNs)) model (.EN(EN), .LO_ON(1'b0), .PARK(PARK), .PARK_STATE(PARK_STATE), .rf_i(rf_zero),
        .rf_q(rf_zero), .rf_hz(rf_hz), .tone(tone), .if_diff(if_diff), .if_cm(if_cm), .idd(idd), .gain(gain),
        .CMP(model_cmp));
  end else if (CORNER == SsCold) begin : corner
    lnc_model #(`LNC_SS_COLD, .STEP_NS(StepNs)) model (.EN(EN), .LO_ON(1'b0), .PARK(PARK), .PARK_STATE(PARK_STATE),
        .rf_i(rf_zero), .rf_q(rf_zero), .rf_hz(rf_hz), .tone(tone), .if_diff(if_diff), .if_cm(if_cm), .idd(idd),
        .gain(gain), .CMP(model_cmp));
  end else if (CORNER == SsHot) begin : corner
    lnc_model #(`LNC_SS_HOT, .STEP_NS(StepNs)) model (.EN(EN), .LO_ON(1'b0), .PARK(PARK), .PARK_STATE(PARK_STATE),
        .rf_i(rf_zero), .rf_q(rf_zero), .rf_hz(rf_hz), .tone(tone), .if_diff(if_diff), .if_cm(if_cm), .idd(idd),
        .gain(gain), .CMP(model_cmp));
  end else if (CORNER == FfHot) begin : corner
    lnc_model #(`LNC_FF_HOT, .STEP_NS(StepNs)) model (.EN(EN), .LO_ON(1'b0), .PARK(PARK), .PARK_STATE(PARK_STATE),
        .rf_i(rf_zero), .rf_q(rf_zero), .rf_hz(rf_hz), .tone(tone), .if_diff(if_diff), .if_cm(if_cm), .idd(idd),
        .gain(gain), .CMP(model_cmp));
  end else begin : corner
    lnc_model #(
        .STEP_NS(StepNs),
        .BIAS_STARTS(BIAS_STARTS),
        .DEAD_CMP(DEAD_CMP),
        .OPEN_SWITCH_STATE(OPEN_SWITCH_STATE),
        .PARK_GAIN_A(PARK_GAIN_A),
        .PARK_GAIN_B(PARK_GAIN_B)
    ) model (.EN(EN), .LO_ON(1'b0), .PARK(PARK), .PARK_STATE(PARK_STATE), .rf_i(rf_zero), .rf_q(rf_zero),
        .rf_hz(rf_hz), .tone(tone), .if_diff(if_diff), .if_cm(if_cm), .idd(idd), .gain(gain), .CMP(model_cmp));
  end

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

  // Run CLK from absolute edge times, so that it keeps its frequency against SYNC without rounding drift
  initial begin
    CLK = 1'b0;
    for (longint edge_index = 0;; edge_index++) begin
      #(CLOCK_PHASE * ClockPeriodNs + edge_index * ClockPeriodNs / 2.0 - $realtime);
      CLK = ~CLK;
    end
  end

  // Raise SYNC at each positive peak of the tone, moved by the tester's skew, with a glitch or a lost edge if asked
  initial begin
    real rise_ns;
    SYNC = 1'b0;
    if (SYNC_PRESENT) begin
      for (int index = 0;; index++) begin
        rise_ns = 250.0 + SYNC_SHIFT_NS + index * SYNC_PERIOD_NS;
        #(rise_ns - $realtime);
        if (SYNC_DROP_NS < 0.0 || rise_ns < SYNC_DROP_NS || rise_ns > SYNC_DROP_NS + SYNC_PERIOD_NS / 2.0) SYNC = 1'b1;
        if (SYNC_GLITCH == GlitchLow) begin
          #(SYNC_PERIOD_NS / 4.0 - GlitchNs / 2.0) SYNC = 1'b0;
          #(GlitchNs) SYNC = 1'b1;
        end
        #(rise_ns + SYNC_PERIOD_NS / 2.0 - $realtime) SYNC = 1'b0;
        if (SYNC_GLITCH == GlitchHigh) begin
          #(SYNC_PERIOD_NS / 4.0 - GlitchNs / 2.0) SYNC = 1'b1;
          #(GlitchNs) SYNC = 1'b0;
        end
      end
    end
  end

  // Resolve an unknown CMP to a fixed-seed random bit at every CLK
  // A synchroniser flop settles an undefined input level to 0 or 1, while the cell models would carry x on.
  int resolve_seed = 7;
  always @(model_cmp or negedge CLK) begin
    if (model_cmp === 1'b0 || model_cmp === 1'b1) CMP = model_cmp;
    else CMP = 1'($urandom(resolve_seed) & 1);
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
        if (progress == IN_A && SYNC_PRESENT && SYNC_DROP_NS < 0.0 && SYNC_PERIOD_NS == SyncPeriodNs)
          breach("DONE without state B");
        progress = ENDED;
      end else if (progress == IN_A || progress == IN_B) begin
        breach("PARK fell before DONE");
      end
    end
  end

  // Check every output low while reset is applied
  always @(negedge CLK or negedge RST_N) begin
    if (monitor_on && RST_N === 1'b0) begin
      #(SettleNs);
      if ({PARK, PARK_STATE, DONE, PASS, FAIL} !== 5'b0) breach("output high in reset");
    end
  end

  // Give START as the tester does, asynchronous to CLK, and leave it high when asked
  task automatic press_start(input real width_ns);
    START = 1'b1;
    started = 1'b1;
    elapsed = 0;
    if (width_ns > 0.0) #(width_ns) START = 1'b0;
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

  // Hold the outputs for a time and report a change
  task automatic hold_still(input real span_ns, input string text);
    logic [4:0] held;
    real deadline;
    held = {PARK, PARK_STATE, DONE, PASS, FAIL};
    deadline = $realtime + span_ns;
    while ($realtime < deadline) begin
      @(negedge CLK);
      if ({PARK, PARK_STATE, DONE, PASS, FAIL} !== held) begin
        breach(text);
        break;
      end
    end
  endtask

  // Predict the verdict, from the model's parked IF peak when asked
  task automatic predict(output verdict_t expected, output string detail);
    real rc_s, peak;
    detail = "";
    if (EXPECT == "PASS") expected = PASSED;
    else if (EXPECT == "FAIL") expected = FAILED;
    else begin
      rc_s = corner.model.R_LOAD * corner.model.C_LOAD;
      peak = ToneEmf * corner.model.G_PARK * corner.model.R_LOAD * corner.model.A_IF
          * (PARK_GAIN_A < PARK_GAIN_B ? PARK_GAIN_A : PARK_GAIN_B) / $sqrt(1.0 + (2.0 * Pi * ToneHz * rc_s) ** 2);
      $sformat(detail, "parked peak %0.1f mV, V_TRIP %0.1f mV", 1e3 * peak, 1e3 * corner.model.V_TRIP);
      if (peak < corner.model.V_TRIP) expected = FAILED;
      else if (peak > corner.model.V_TRIP + MarginV) expected = PASSED;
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

    case_names[INDEX] = NAME;
    case_good[INDEX] = GOOD;
    case_mhz[INDEX] = CLOCK_MHZ;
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
      press_start(SCENARIO == StartHeld || SCENARIO == ResetHeld ? 0.0 : START_WIDTH_NS);
    join_none

    case (SCENARIO)
      Restart: begin
        // Start again in state B and expect state A within the synchroniser's delay
        wait_for(1'b0, 2 * TimeoutNs, reached);
        if (!reached) breach("state B never reached");
        #1000;
        restart_allowed = 1'b1;
        fork
          press_start(START_WIDTH_NS);
        join_none
        repeat (6) @(negedge CLK);
        if (!(PARK === 1'b1 && PARK_STATE === 1'b0 && DONE === 1'b0)) breach("no restart in state A");
      end

      RestartEarly: begin
        // Start again before the time-out, which must then count from the second START
        #(0.25 * TimeoutNs);
        if (DONE !== 1'b0) breach("DONE before the time-out");
        fork
          press_start(START_WIDTH_NS);
        join_none
      end

      ResetInA: begin
        // Reset during state A's checks, then start afresh
        #3210;
        RST_N = 1'b0;
        progress = IDLE;
        started = 1'b0;
        #1000 RST_N = 1'b1;
        #2000;
        fork
          press_start(START_WIDTH_NS);
        join_none
      end

      ResetHeld: begin
        // Reset after a verdict with START still high, expect no test until START has been low
        wait_for(1'b1, 2 * TimeoutNs, reached);
        if (!reached || PASS !== 1'b1) breach("first test gave no PASS");
        #1000 RST_N = 1'b0;
        progress = IDLE;
        #300 RST_N = 1'b1;
        hold_still(HeldNs, "test started with START held through reset");
        START = 1'b0;
        #1000;
        fork
          press_start(START_WIDTH_NS);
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
      // Expect one test only while START stays high
      if (SCENARIO == StartHeld) hold_still(HeldNs, "second test with START held");
      else #(HoldNs);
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
    $display("case %-24s expected %-9s seen %-10s cycles %4d  %-4s %s", NAME, label(expected), label(seen), cycles,
             failed ? "fail" : "pass", detail);
    monitor_on = 1'b0;
    finished = 1'b1;
  end

endmodule

module sequencer_tb;

  import selftest_bench::*;

  localparam int Cases = 47;
  localparam real BoundNs = 400000.0;

  real tone = 0.0;
  wire [Cases-1:0] finished, failed;
  int cycles[Cases];

  // Drive the tester's tone, peaking at 250 ns, on the model's time step
  always #(StepNs) tone = ToneEmf * $sin(2.0 * Pi * $realtime / 1000.0);

  // Good parts at 16.3 MHz over the CLK phase
  // CLK and SYNC edges realign every 10 us on a 3.07 ns grid, so the clock phases step by 0.21 of a period to
  // reach five points of that grid across the whole period. START at 250 ns meets a SYNC edge in the same cycle.
  selftest_case #(.INDEX(0), .NAME("good_16m3_phase_0.00"), .GOOD(1), .CLOCK_MHZ(16.3))
      case_0 (tone, finished[0], failed[0], cycles[0]);
  selftest_case #(.INDEX(1), .NAME("good_16m3_phase_0.21"), .GOOD(1), .CLOCK_MHZ(16.3), .CLOCK_PHASE(0.21), .START_OFFSET_NS(250))
      case_1 (tone, finished[1], failed[1], cycles[1]);
  selftest_case #(.INDEX(2), .NAME("good_16m3_phase_0.42"), .GOOD(1), .CLOCK_MHZ(16.3), .CLOCK_PHASE(0.42), .START_OFFSET_NS(500))
      case_2 (tone, finished[2], failed[2], cycles[2]);
  selftest_case #(.INDEX(3), .NAME("good_16m3_phase_0.63"), .GOOD(1), .CLOCK_MHZ(16.3), .CLOCK_PHASE(0.63), .START_OFFSET_NS(250))
      case_3 (tone, finished[3], failed[3], cycles[3]);
  selftest_case #(.INDEX(4), .NAME("good_16m3_phase_0.84"), .GOOD(1), .CLOCK_MHZ(16.3), .CLOCK_PHASE(0.84), .START_OFFSET_NS(750))
      case_4 (tone, finished[4], failed[4], cycles[4]);

  // Good parts across the CLK range
  selftest_case #(.INDEX(5), .NAME("good_10m_phase_0.00"), .GOOD(1), .CLOCK_MHZ(10.0))
      case_5 (tone, finished[5], failed[5], cycles[5]);
  selftest_case #(.INDEX(6), .NAME("good_10m_phase_0.50"), .GOOD(1), .CLOCK_MHZ(10.0), .CLOCK_PHASE(0.5), .START_OFFSET_NS(250))
      case_6 (tone, finished[6], failed[6], cycles[6]);
  selftest_case #(.INDEX(7), .NAME("good_10m01_phase_0.30"), .GOOD(1), .CLOCK_MHZ(10.01), .CLOCK_PHASE(0.3), .START_OFFSET_NS(600))
      case_7 (tone, finished[7], failed[7], cycles[7]);
  selftest_case #(.INDEX(8), .NAME("good_25m_phase_0.00"), .GOOD(1), .CLOCK_MHZ(25.0))
      case_8 (tone, finished[8], failed[8], cycles[8]);
  selftest_case #(.INDEX(9), .NAME("good_25m_phase_0.50"), .GOOD(1), .CLOCK_MHZ(25.0), .CLOCK_PHASE(0.5), .START_OFFSET_NS(250))
      case_9 (tone, finished[9], failed[9], cycles[9]);
  selftest_case #(.INDEX(10), .NAME("good_50m_phase_0.00"), .GOOD(1), .CLOCK_MHZ(50.0))
      case_10 (tone, finished[10], failed[10], cycles[10]);
  selftest_case #(.INDEX(11), .NAME("good_50m_phase_0.50"), .GOOD(1), .CLOCK_MHZ(50.0), .CLOCK_PHASE(0.5), .START_OFFSET_NS(250))
      case_11 (tone, finished[11], failed[11], cycles[11]);

  // SYNC 100 ns early and late at every corner, at the coarsest and the finest CLK
  selftest_case #(.INDEX(12), .NAME("sync_early_tt_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(Tt), .SYNC_SHIFT_NS(-100))
      case_12 (tone, finished[12], failed[12], cycles[12]);
  selftest_case #(.INDEX(13), .NAME("sync_late_tt_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(Tt), .SYNC_SHIFT_NS(100), .CLOCK_PHASE(0.3))
      case_13 (tone, finished[13], failed[13], cycles[13]);
  selftest_case #(.INDEX(14), .NAME("sync_early_ss_cold_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(SsCold), .SYNC_SHIFT_NS(-100), .CLOCK_PHASE(0.6))
      case_14 (tone, finished[14], failed[14], cycles[14]);
  selftest_case #(.INDEX(15), .NAME("sync_late_ss_cold_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(SsCold), .SYNC_SHIFT_NS(100), .CLOCK_PHASE(0.9))
      case_15 (tone, finished[15], failed[15], cycles[15]);
  selftest_case #(.INDEX(16), .NAME("sync_early_ss_hot_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(SsHot), .SYNC_SHIFT_NS(-100), .CLOCK_PHASE(0.2))
      case_16 (tone, finished[16], failed[16], cycles[16]);
  selftest_case #(.INDEX(17), .NAME("sync_late_ss_hot_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(SsHot), .SYNC_SHIFT_NS(100), .CLOCK_PHASE(0.7))
      case_17 (tone, finished[17], failed[17], cycles[17]);
  selftest_case #(.INDEX(18), .NAME("sync_early_ff_hot_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(FfHot), .SYNC_SHIFT_NS(-100), .CLOCK_PHASE(0.4))
      case_18 (tone, finished[18], failed[18], cycles[18]);
  selftest_case #(.INDEX(19), .NAME("sync_late_ff_hot_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .CORNER(FfHot), .SYNC_SHIFT_NS(100), .CLOCK_PHASE(0.1))
      case_19 (tone, finished[19], failed[19], cycles[19]);
  selftest_case #(.INDEX(20), .NAME("sync_early_tt_50m"), .GOOD(1), .CLOCK_MHZ(50.0), .CORNER(Tt), .SYNC_SHIFT_NS(-100), .CLOCK_PHASE(0.3))
      case_20 (tone, finished[20], failed[20], cycles[20]);
  selftest_case #(.INDEX(21), .NAME("sync_late_tt_50m"), .GOOD(1), .CLOCK_MHZ(50.0), .CORNER(Tt), .SYNC_SHIFT_NS(100), .CLOCK_PHASE(0.6))
      case_21 (tone, finished[21], failed[21], cycles[21]);
  selftest_case #(.INDEX(22), .NAME("sync_early_ss_cold_16m3"), .GOOD(1), .CLOCK_MHZ(16.3), .CORNER(SsCold), .SYNC_SHIFT_NS(-100))
      case_22 (tone, finished[22], failed[22], cycles[22]);
  selftest_case #(.INDEX(23), .NAME("sync_late_ss_hot_16m3"), .GOOD(1), .CLOCK_MHZ(16.3), .CORNER(SsHot), .SYNC_SHIFT_NS(100), .CLOCK_PHASE(0.5))
      case_23 (tone, finished[23], failed[23], cycles[23]);

  // SYNC glitches of 20 ns in every period, and a lost SYNC edge
  selftest_case #(.INDEX(24), .NAME("sync_glitch_high_50m"), .GOOD(1), .CLOCK_MHZ(50.0), .SYNC_GLITCH(GlitchHigh), .CLOCK_PHASE(0.25))
      case_24 (tone, finished[24], failed[24], cycles[24]);
  selftest_case #(.INDEX(25), .NAME("sync_glitch_low_50m"), .GOOD(1), .CLOCK_MHZ(50.0), .SYNC_GLITCH(GlitchLow), .CLOCK_PHASE(0.75))
      case_25 (tone, finished[25], failed[25], cycles[25]);
  selftest_case #(.INDEX(26), .NAME("sync_glitch_high_10m"), .GOOD(1), .CLOCK_MHZ(10.0), .SYNC_GLITCH(GlitchHigh), .CLOCK_PHASE(0.5))
      case_26 (tone, finished[26], failed[26], cycles[26]);
  selftest_case #(.INDEX(27), .NAME("sync_glitch_open_switch_b"), .GOOD(0), .CLOCK_MHZ(50.0), .EXPECT("FAIL"), .SYNC_GLITCH(GlitchHigh), .OPEN_SWITCH_STATE(1))
      case_27 (tone, finished[27], failed[27], cycles[27]);
  selftest_case #(.INDEX(28), .NAME("sync_edge_missing"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("FAIL"), .SYNC_DROP_NS(9250))
      case_28 (tone, finished[28], failed[28], cycles[28]);
  selftest_case #(.INDEX(29), .NAME("sync_period_5_cycles"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("FAIL"), .SYNC_PERIOD_NS(300))
      case_29 (tone, finished[29], failed[29], cycles[29]);
  selftest_case #(.INDEX(30), .NAME("sync_period_100_cycles"), .GOOD(0), .CLOCK_MHZ(50.0), .EXPECT("FAIL"), .SYNC_PERIOD_NS(2000))
      case_30 (tone, finished[30], failed[30], cycles[30]);

  // START for two CLK periods, 30 ns at 50 MHz, and held high
  selftest_case #(.INDEX(31), .NAME("start_two_cycles_16m3"), .GOOD(1), .CLOCK_MHZ(16.3), .START_WIDTH_NS(2000.0 / 16.3), .CLOCK_PHASE(0.37))
      case_31 (tone, finished[31], failed[31], cycles[31]);
  selftest_case #(.INDEX(32), .NAME("start_30ns_50m"), .GOOD(1), .CLOCK_MHZ(50.0), .START_WIDTH_NS(30), .CLOCK_PHASE(0.62))
      case_32 (tone, finished[32], failed[32], cycles[32]);
  selftest_case #(.INDEX(33), .NAME("start_held"), .GOOD(1), .CLOCK_MHZ(16.3), .SCENARIO(StartHeld))
      case_33 (tone, finished[33], failed[33], cycles[33]);
  selftest_case #(.INDEX(34), .NAME("reset_in_done_start_held"), .GOOD(1), .CLOCK_MHZ(16.3), .SCENARIO(ResetHeld), .CLOCK_PHASE(0.4))
      case_34 (tone, finished[34], failed[34], cycles[34]);

  // Faults, restarts and resets
  selftest_case #(.INDEX(35), .NAME("open_switch_a"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("FAIL"), .OPEN_SWITCH_STATE(0))
      case_35 (tone, finished[35], failed[35], cycles[35]);
  selftest_case #(.INDEX(36), .NAME("open_switch_b"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("FAIL"), .OPEN_SWITCH_STATE(1), .CLOCK_PHASE(0.5))
      case_36 (tone, finished[36], failed[36], cycles[36]);
  selftest_case #(.INDEX(37), .NAME("dead_bias_cmp_low"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("FAIL"), .BIAS_STARTS(0), .DEAD_CMP(1'b0))
      case_37 (tone, finished[37], failed[37], cycles[37]);
  selftest_case #(.INDEX(38), .NAME("dead_bias_cmp_unknown"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("FAIL"), .BIAS_STARTS(0), .DEAD_CMP(1'bx))
      case_38 (tone, finished[38], failed[38], cycles[38]);
  selftest_case #(.INDEX(39), .NAME("half_gain_a"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("MODEL"), .PARK_GAIN_A(0.5))
      case_39 (tone, finished[39], failed[39], cycles[39]);
  selftest_case #(.INDEX(40), .NAME("half_gain_b"), .GOOD(0), .CLOCK_MHZ(16.3), .EXPECT("MODEL"), .PARK_GAIN_B(0.5), .CLOCK_PHASE(0.33))
      case_40 (tone, finished[40], failed[40], cycles[40]);
  selftest_case #(.INDEX(41), .NAME("no_sync_50m"), .GOOD(0), .CLOCK_MHZ(50.0), .EXPECT("FAIL"), .SYNC_PRESENT(0))
      case_41 (tone, finished[41], failed[41], cycles[41]);
  selftest_case #(.INDEX(42), .NAME("no_sync_restart_50m"), .GOOD(0), .CLOCK_MHZ(50.0), .EXPECT("FAIL"), .SYNC_PRESENT(0), .SCENARIO(RestartEarly))
      case_42 (tone, finished[42], failed[42], cycles[42]);
  selftest_case #(.INDEX(43), .NAME("restart_in_b"), .GOOD(1), .CLOCK_MHZ(16.3), .SCENARIO(Restart), .CLOCK_PHASE(0.71))
      case_43 (tone, finished[43], failed[43], cycles[43]);
  selftest_case #(.INDEX(44), .NAME("reset_in_a"), .GOOD(1), .CLOCK_MHZ(16.3), .SCENARIO(ResetInA), .CLOCK_PHASE(0.17))
      case_44 (tone, finished[44], failed[44], cycles[44]);

  // More CLK phases for the shortest START, one with two CLK edges inside it and one with a single edge
  selftest_case #(.INDEX(45), .NAME("start_30ns_50m_phase_0.05"), .GOOD(1), .CLOCK_MHZ(50.0), .START_WIDTH_NS(30), .CLOCK_PHASE(0.05))
      case_45 (tone, finished[45], failed[45], cycles[45]);
  selftest_case #(.INDEX(46), .NAME("start_30ns_50m_phase_0.80"), .GOOD(1), .CLOCK_MHZ(50.0), .START_WIDTH_NS(30), .CLOCK_PHASE(0.80))
      case_46 (tone, finished[46], failed[46], cycles[46]);

  // Read the list of known misses, one case a line with its reason
  string missed_names[$];
  string missed_reasons[$];

  task automatic read_misses();
    int file, code;
    string path, line, name, reason;
    if (!$value$plusargs("misses=%s", path)) $fatal(1, "sequencer_tb: no +misses=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sequencer_tb: cannot read %s", path);
    while (!$feof(file)) begin
      line = "";
      code = $fgets(line, file);
      if (code == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      code = $sscanf(line, "%s", name);
      if (code != 1) continue;
      reason = line.substr(name.len(), line.len() - 1);
      while (reason.len() > 0 && (reason[0] == " " || reason[0] == "\t")) reason = reason.substr(1, reason.len() - 1);
      while (reason.len() > 0 && reason[reason.len()-1] == "\n") reason = reason.substr(0, reason.len() - 2);
      if (reason.len() == 0) $fatal(1, "sequencer_tb: %s lists %s without a reason", path, name);
      missed_names.push_back(name);
      missed_reasons.push_back(reason);
    end
    $fclose(file);
  endtask

  function automatic int listed(input string name);
    foreach (missed_names[index]) if (missed_names[index] == name) return index;
    return -1;
  endfunction

  initial begin
    int longest_50m, failures, entry;
    bit known;
    string level, prefix;

    if (!$value$plusargs("level=%s", level)) $fatal(1, "sequencer_tb: no +level=rtl or +level=gates");
    if (!$value$plusargs("prefix=%s", prefix)) prefix = "";
    read_misses();
    $display("sequencer self-test bench at %s, %0d cases and the watchdog margin, time-out %0d cycles", level, Cases,
             TimeoutCycles);

    // End when every case has ended, or at the bound
    fork
      wait (&finished === 1'b1);
      #(BoundNs);
    join_any

    // Hold the longest good sequence at 50 MHz to the time-out
    longest_50m = 0;
    for (int index = 0; index < Cases; index++)
      if (case_good[index] && case_mhz[index] == 50.0 && cycles[index] > longest_50m) longest_50m = cycles[index];
    $display("case %-24s expected %-9s seen %-10s cycles %4d  %-4s longest good sequence at 50 MHz", "watchdog_margin",
             $sformatf("<%0d", TimeoutCycles), $sformatf("%0d", longest_50m), longest_50m,
             longest_50m < TimeoutCycles ? "pass" : "fail");
    failures = longest_50m < TimeoutCycles ? 0 : 1;

    // Count the failures that the list does not hold, and any listed case that passes
    for (int index = 0; index < Cases; index++) begin
      bit case_failed;
      case_failed = finished[index] !== 1'b1 || failed[index] !== 1'b0;
      if (finished[index] !== 1'b1) $display("case %s did not end by %0.0f us", case_names[index], BoundNs / 1e3);
      entry = listed({level, ":", case_names[index]});
      known = entry >= 0;
      if (case_failed && known) $display("listed miss %s: %s", case_names[index], missed_reasons[entry]);
      else if (case_failed) failures++;
      else if (known) begin
        $display("listed miss %s passes, remove it from the list", case_names[index]);
        failures++;
      end
    end
    foreach (missed_names[index]) begin
      bit present;
      present = 1'b0;
      for (int other = 0; other < Cases; other++)
        if (missed_names[index] == {"rtl:", case_names[other]} || missed_names[index] == {"gates:", case_names[other]})
          present = 1'b1;
      if (!present) begin
        $display("listed miss %s names no case", missed_names[index]);
        failures++;
      end
    end
    $display("%sfailures = %0d", prefix, failures);
    $finish;
  end

endmodule
