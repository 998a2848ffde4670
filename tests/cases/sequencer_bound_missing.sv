// Self-test sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    input  logic SYNC,
    input  logic CMP,
    output logic PARK,
    output logic PARK_STATE,
    output logic DONE,
    output logic PASS,
    output logic FAIL
);

  // End a test without a verdict 1024 cycles after START
  localparam logic [9:0] TimeoutLast = 10'd1023;

  // Accept a SYNC period of 6 to 64 cycles, and later periods within 2 cycles of the first
  localparam logic [6:0] PeriodMin = 7'd6;
  localparam logic [6:0] PeriodMax = 7'd64;
  localparam logic [6:0] PeriodSlack = 7'd2;

  localparam logic [3:0] WindowsPerState = 4'd8;

  // Drive PARK, PARK_STATE and DONE straight from the state register
  typedef enum logic [2:0] {
    IDLE    = 3'b000,
    STATE_A = 3'b100,
    STATE_B = 3'b110,
    ENDED   = 3'b001
  } state_t;

  typedef enum logic [1:0] {
    WAIT_EDGE,
    COUNT,
    CHECK
  } stage_t;

  state_t state;
  stage_t stage;
  assign {PARK, PARK_STATE, DONE} = state;

  // Synchronise the inputs
  // START's stages come out of reset high, so that a START held through reset is not taken as a new press.
  // SYNC's two extra stages filter glitches, and CMP is delayed to match, so that a sample of CMP and
  // the SYNC sample beside it were taken at the same CLK edge.
  logic [1:0] start_sync;
  logic [3:0] sync_sync, cmp_sync;
  logic sync_level, armed;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_sync <= '1;
      sync_sync  <= '0;
      cmp_sync   <= '0;
    end else begin
      start_sync <= {start_sync[0], START};
      sync_sync  <= {sync_sync[2:0], SYNC};
      cmp_sync   <= {cmp_sync[2:0], CMP};
    end
  end

  // Take a SYNC level only after three equal samples
  wire sync_high = &sync_sync[3:1];
  wire sync_low = ~|sync_sync[3:1];
  wire rise = !sync_level && sync_high;
  wire cmp_sample = cmp_sync[3];

  // Start on START high once it has been seen low since reset or since the last start
  wire start_now = armed && start_sync[1];

  logic [6:0] phase, period;
  logic [9:0] elapsed;
  logic [3:0] windows_done;
  logic window_open, window_seen, window_crossed, mismatch;

  // Place the windows at fractions of the counted period, in samples from the SYNC rise
  // A low window sits inside the gap between two pulses, clear of it by a CLK period of rounding and one of
  // doubt in the count at each end. A high window spans a quarter period either side of its edge, with two
  // more samples before a SYNC rise and one after, because the part before the rise is counted from the last one.
  function automatic logic [6:0] scaled(input logic [6:0] count, input logic [5:0] numerator,
                                        input logic [7:0] offset);
    logic [13:0] product;
    product = 14'(count) * 14'(numerator) + 14'(offset);
    return product[12:6];
  endfunction

  // Bounds are the first sample and the last, or the samples before and after the rise
  wire [6:0] low_mid_first = scaled(period, 6'd24, 8'd62);
  wire [6:0] low_mid_last = scaled(period, 6'd31, 8'd10);
  wire [6:0] low_edge_before = scaled(period, 6'd3, 8'd2);
  wire [6:0] low_edge_after = scaled(period, 6'd6, 8'd28);
  wire [6:0] high_edge_before = scaled(period, 6'd16, 8'd128);
  wire [6:0] high_edge_after = scaled(period, 6'd16, 8'd64);
  wire [6:0] high_mid_first = scaled(period, 6'd16, 8'd0);

  // Alternate the windows, state A from the middle of a period and state B from an edge
  wire in_a = (state == STATE_A);
  wire edge_window = in_a ? windows_done[0] : !windows_done[0];
  wire expect_high = (edge_window == in_a);

  wire [6:0] edge_before = in_a ? high_edge_before : low_edge_before;
  wire [6:0] edge_after = in_a ? high_edge_after : low_edge_after;
  wire [6:0] mid_first = in_a ? low_mid_first : high_mid_first;
  wire [6:0] mid_last = in_a ? low_mid_last : high_mid_last;

  // Number the current sample from the last SYNC rise
  wire [6:0] position = rise ? 7'd0 : phase;
  wire checking = (stage == CHECK) && (windows_done != WindowsPerState);
  wire open_edge = rise || (edge_before != 7'd0 && position == period - edge_before);
  wire open_now = checking && !window_open && (edge_window ? open_edge : (!rise && position == mid_first));
  wire in_window = window_open || open_now;
  wire crossed = (window_open && window_crossed) || rise;
  wire close_now = in_window && (edge_window ? (crossed && position == edge_after - 7'd1) : (position == mid_last));
  wire seen = (window_open && window_seen) || cmp_sample;
  wire missed = expect_high ? !seen : seen;
  wire state_done = close_now && (windows_done == WindowsPerState - 4'd1);
  wire failed_final = mismatch || missed;

  // Check the SYNC period against the first count
  wire period_short = phase + PeriodSlack < period;
  wire period_long = phase > period + PeriodSlack;
  wire sync_lost = (stage == CHECK) && (rise ? (period_short || period_long) : period_long);
  wire count_bad = (stage == COUNT) && (rise ? (phase < PeriodMin || phase > PeriodMax) : phase > PeriodMax);
  wire timed_out = (elapsed == TimeoutLast);
  wire active = (state == STATE_A) || (state == STATE_B);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state          <= IDLE;
      stage          <= WAIT_EDGE;
      sync_level     <= 1'b0;
      armed          <= 1'b0;
      phase          <= '0;
      period         <= '0;
      elapsed        <= '0;
      windows_done   <= '0;
      window_open    <= 1'b0;
      window_seen    <= 1'b0;
      window_crossed <= 1'b0;
      mismatch       <= 1'b0;
      PASS           <= 1'b0;
      FAIL           <= 1'b0;
    end else begin
      // Follow the filtered SYNC level and number the samples
      if (sync_high) sync_level <= 1'b1;
      else if (sync_low) sync_level <= 1'b0;
      phase <= rise ? 7'd1 : (phase == 7'h7f ? phase : phase + 7'd1);

      // Re-arm once START is seen low
      if (!start_sync[1]) armed <= 1'b1;

      if (start_now) begin
        // Start or restart in state A
        armed        <= 1'b0;
        state        <= STATE_A;
        stage        <= WAIT_EDGE;
        elapsed      <= '0;
        windows_done <= '0;
        window_open  <= 1'b0;
        mismatch     <= 1'b0;
        PASS         <= 1'b0;
        FAIL         <= 1'b0;
      end else if (active && (timed_out || sync_lost || count_bad)) begin
        // Give up and release the mixer
        state <= ENDED;
        PASS  <= 1'b0;
        FAIL  <= 1'b1;
      end else if (active) begin
        elapsed <= elapsed + 10'd1;

        // Count the first whole SYNC period after START
        if (rise && stage == WAIT_EDGE) stage <= COUNT;
        if (rise && stage == COUNT) begin
          stage  <= CHECK;
          period <= phase;
        end

        // Open, fold in or close a window
        if (close_now) begin
          window_open  <= 1'b0;
          windows_done <= windows_done + 4'd1;
          mismatch     <= failed_final;
        end else if (in_window) begin
          window_open    <= 1'b1;
          window_seen    <= seen;
          window_crossed <= crossed;
        end

        // Move on after the last window of a state
        if (state_done) begin
          windows_done <= '0;
          if (in_a) begin
            state <= STATE_B;
          end else begin
            state <= ENDED;
            PASS  <= !failed_final;
            FAIL  <= failed_final;
          end
        end
      end
    end
  end

endmodule
