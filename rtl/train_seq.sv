// ----------------------------------------------------------------------------
// train_seq.sv            Training sequencer with time-outs
// ----------------------------------------------------------------------------

module train_seq (
  input  logic        clk125,
  input  logic        rst_n,

  // CTRL pulses
  input  logic        train_start,
  input  logic        commit,
  input  logic        train_done,
  input  logic        abort,

  // limits in words
  input  logic [31:0] window_words,
  input  logic [31:0] step_timeout,
  input  logic [31:0] watchdog_words,

  output logic        table_load,
  output logic [31:0] words,
  output logic [8:0]  status
);

  typedef enum logic [3:0] {
    TRAIN_IDLE    = 4'd0,
    TRAIN_WINDOW  = 4'd1,
    TRAIN_FIT     = 4'd2,
    TRAIN_DONE    = 4'd3,
    TRAIN_TIMEOUT = 4'd4,
    TRAIN_ERROR   = 4'd15
  } train_state_e;

  train_state_e state;
  train_state_e state_next;

  logic        busy;
  logic        window_done;
  logic        trained;
  logic        timeout;
  logic        failed;
  logic        phase_restart;
  logic [31:0] phase_through;
  logic [31:0] watchdog_through;
  logic        window_expired;
  logic        step_expired;
  logic        watchdog_expired;

  // transitions
  logic restart;
  logic stop;
  logic finish;
  logic table_swap;
  logic window_filled;
  logic step_fired;
  logic watchdog_fired;

  // ==========================================================================
  // Limits
  // ==========================================================================

  // Each count is held one ahead, the word in progress included, so a limit
  // is reached on the edge that completes that many words and each expiry is
  // one compare of two registers. A count saturates at all ones, which is
  // still at or above every limit.
  always_comb window_expired   = (phase_through >= window_words);
  always_comb step_expired     = (phase_through >= step_timeout);
  always_comb watchdog_expired = (watchdog_through >= watchdog_words);

  // ==========================================================================
  // Transitions
  // ==========================================================================

  always_comb busy = (state == TRAIN_WINDOW) | (state == TRAIN_FIT);

  always_comb restart        = train_start;
  always_comb stop           = abort;
  always_comb finish         = (state == TRAIN_FIT) & train_done;
  always_comb table_swap     = busy & commit;
  always_comb window_filled  = (state == TRAIN_WINDOW) & window_expired;
  always_comb step_fired     = (state == TRAIN_FIT) & step_expired;
  always_comb watchdog_fired = busy & watchdog_expired;

  // ==========================================================================
  // Next state
  // ==========================================================================

  always_comb begin
    state_next    = state;
    phase_restart = 1'b0;
    table_load    = 1'b0;

    unique case (state)
      TRAIN_IDLE, TRAIN_DONE: begin
        table_load = commit;
        if (restart) begin
          state_next    = TRAIN_WINDOW;
          phase_restart = 1'b1;
        end else if (stop) begin
          state_next    = TRAIN_IDLE;
        end
      end

      TRAIN_WINDOW, TRAIN_FIT: begin
        if (restart) begin
          state_next    = TRAIN_WINDOW;
          phase_restart = 1'b1;
          table_load    = commit;
        end else if (stop) begin
          state_next    = TRAIN_IDLE;
          table_load    = commit;
        end else if (finish) begin
          state_next    = TRAIN_DONE;
          table_load    = commit;
        end else if (watchdog_fired) begin
          state_next    = TRAIN_TIMEOUT;
        end else if (table_swap) begin
          state_next    = TRAIN_WINDOW;
          phase_restart = 1'b1;
          table_load    = 1'b1;
        end else if (step_fired) begin
          state_next    = TRAIN_TIMEOUT;
        end else if (window_filled) begin
          state_next    = TRAIN_FIT;
          phase_restart = 1'b1;
        end
      end

      // commits are dropped here, so the last committed table stays live
      TRAIN_TIMEOUT: begin
        if (restart) begin
          state_next    = TRAIN_WINDOW;
          phase_restart = 1'b1;
        end else if (stop) begin
          state_next    = TRAIN_IDLE;
        end
      end

      // an illegal encoding stays in TRAIN_ERROR, read as state 15
      default:
        state_next = TRAIN_ERROR;
    endcase
  end

  // ==========================================================================
  // Flops
  // ==========================================================================

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      state <= TRAIN_IDLE;
    else
      state <= state_next;
  end

  // flags
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      window_done <= 1'b0;
      trained     <= 1'b0;
      timeout     <= 1'b0;
      failed      <= 1'b0;
    end else begin
      if (state_next == TRAIN_WINDOW && phase_restart)
        window_done <= 1'b0;
      else if (state_next == TRAIN_FIT && state == TRAIN_WINDOW)
        window_done <= 1'b1;

      if (restart)
        trained <= 1'b0;
      else if (state_next == TRAIN_DONE && state != TRAIN_DONE)
        trained <= 1'b1;

      if (restart)
        timeout <= 1'b0;
      else if (state_next == TRAIN_TIMEOUT && state != TRAIN_TIMEOUT)
        timeout <= 1'b1;

      // an abort while busy ends training without a table
      if (restart)
        failed <= 1'b0;
      else if (busy && stop)
        failed <= 1'b1;
    end
  end

  // window or step count, in words since the phase began
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      phase_through <= 32'd1;
    else if (phase_restart)
      phase_through <= 32'd1;
    else if (busy && phase_through != '1)
      phase_through <= phase_through + 32'd1;
  end

  // Both count from reset release. WORDS is never cleared, the watchdog
  // restarts at each train_start.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      words            <= '0;
      watchdog_through <= 32'd1;
    end else begin
      if (words != '1)
        words <= words + 32'd1;

      if (restart)
        watchdog_through <= 32'd1;
      else if (watchdog_through != '1)
        watchdog_through <= watchdog_through + 32'd1;
    end
  end

  always_comb status = {failed, state, timeout, trained, window_done, busy};

endmodule
