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

  // Count windows of 250 ns in 16.3 MHz cycles
  localparam logic [2:0] WindowCycles = 3'd4;
  localparam logic [3:0] WindowsPerState = 4'd8;
  localparam logic [4:0] WindowsTotal = 5'd16;

  // End a test without a verdict after 512 cycles (31.4 us)
  // A good sequence takes at most 11 SYNC periods, about 180 cycles, so SYNC can run at half speed against
  // CLK and still reach a verdict, while a tester without SYNC gets DONE and FAIL.
  localparam logic [8:0] TimeoutLast = 9'd511;

  typedef enum logic [1:0] {
    IDLE,
    STATE_A,
    STATE_B
  } phase_t;

  typedef enum logic [1:0] {
    WAIT_EDGE,
    DISCARD,
    CHECK
  } stage_t;

  // Synchronise every input, SYNC and CMP at equal depth to keep their relative timing
  logic [1:0] start_sync, sync_sync, cmp_sync;
  logic start_last, sync_last;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_sync <= '0;
      sync_sync  <= '0;
      cmp_sync   <= '0;
      start_last <= 1'b0;
      sync_last  <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], START};
      sync_sync  <= {sync_sync[0], SYNC};
      cmp_sync   <= {cmp_sync[0], CMP};
      start_last <= start_sync[1];
      sync_last  <= sync_sync[1];
    end
  end

  wire start_rise = start_sync[1] & ~start_last;
  wire sync_rise = sync_sync[1] & ~sync_last;
  wire sync_fall = ~sync_sync[1] & sync_last;
  wire cmp_now = cmp_sync[1];

  // Classify the sample, so x and z match neither level
  wire cmp_high = (cmp_now === 1'b1);
  wire cmp_low = (cmp_now === 1'b0);

  phase_t phase;
  stage_t stage;
  logic [3:0] windows_opened;
  logic [4:0] windows_matched;
  logic [2:0] window_left;
  logic window_open, window_high, window_match;
  logic [8:0] elapsed;

  // Expect CMP high after the SYNC rising edge in state A, after the falling edge in state B
  wire high_after_rise = (phase == STATE_A);
  wire room = (stage == CHECK) && (windows_opened != WindowsPerState);
  wire open_rise = sync_rise && (room || stage == DISCARD);
  wire open_fall = sync_fall && room;
  wire open_now = open_rise || open_fall;
  wire open_high = open_rise ? high_after_rise : !high_after_rise;
  wire window_last = window_open && (window_left == 3'd1);
  wire match_final = window_high ? (window_match || cmp_high) : (window_match && cmp_low);
  wire state_done = window_last && (windows_opened == WindowsPerState);
  wire timed_out = (elapsed == TimeoutLast);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase           <= IDLE;
      stage           <= WAIT_EDGE;
      windows_opened  <= '0;
      windows_matched <= '0;
      window_left     <= '0;
      window_open     <= 1'b0;
      window_high     <= 1'b0;
      window_match    <= 1'b0;
      elapsed         <= '0;
      PARK            <= 1'b0;
      PARK_STATE      <= 1'b0;
      DONE            <= 1'b0;
      PASS            <= 1'b0;
      FAIL            <= 1'b0;
    end else if (start_rise) begin
      // Start or restart in state A
      phase           <= STATE_A;
      stage           <= WAIT_EDGE;
      windows_opened  <= '0;
      windows_matched <= '0;
      window_open     <= 1'b0;
      elapsed         <= '0;
      PARK            <= 1'b1;
      PARK_STATE      <= 1'b0;
      DONE            <= 1'b0;
      PASS            <= 1'b0;
      FAIL            <= 1'b0;
    end else if (timed_out && phase != IDLE) begin
      // Give up and release the mixer
      phase      <= IDLE;
      PARK       <= 1'b0;
      PARK_STATE <= 1'b0;
      DONE       <= 1'b1;
      PASS       <= 1'b0;
      FAIL       <= 1'b1;
    end else if (phase != IDLE) begin
      elapsed <= elapsed + 9'd1;

      // Discard the first whole SYNC period after each state change
      if (sync_rise && stage == WAIT_EDGE) stage <= DISCARD;
      if (sync_rise && stage == DISCARD) stage <= CHECK;

      // Open a window on a SYNC edge, else fold in the next sample
      if (open_now) begin
        window_open    <= 1'b1;
        window_left    <= WindowCycles - 3'd1;
        window_high    <= open_high;
        window_match   <= open_high ? cmp_high : cmp_low;
        windows_opened <= windows_opened + 4'd1;
      end else if (window_open) begin
        window_left  <= window_left - 3'd1;
        window_match <= match_final;
        if (window_last) begin
          window_open <= 1'b0;
          windows_matched <= windows_matched + 5'(match_final);
        end
      end

      // Move on after the last window of a state
      if (state_done) begin
        stage          <= WAIT_EDGE;
        windows_opened <= '0;
        if (phase == STATE_A) begin
          phase      <= STATE_B;
          PARK_STATE <= 1'b1;
        end else begin
          phase      <= IDLE;
          PARK       <= 1'b0;
          PARK_STATE <= 1'b0;
          DONE       <= 1'b1;
          PASS       <= (windows_matched + 5'(match_final)) == WindowsTotal;
          FAIL       <= (windows_matched + 5'(match_final)) != WindowsTotal;
        end
      end
    end
  end

endmodule
