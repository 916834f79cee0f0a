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

  // limits in words, and the APB write that replaces one at this edge
  input  logic [31:0] window_words,
  input  logic [31:0] step_timeout,
  input  logic [31:0] watchdog_words,
  input  logic        window_write,
  input  logic        step_timeout_write,
  input  logic        watchdog_write,
  input  logic [31:0] limit_data,

  output logic        table_load,
  output logic [31:0] words,
  output logic [7:0]  status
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
  logic        phase_restart;
  logic [31:0] phase_count;
  logic [31:0] watchdog_count;
  logic        phase_step;
  logic        watchdog_step;
  logic [32:0] phase_plus_one;
  logic [32:0] phase_plus_two;
  logic [32:0] watchdog_plus_one;
  logic [32:0] watchdog_plus_two;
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

  // Each limit is reached on the edge that completes that many words. The
  // flags are registered, each the compare of the next count with the next
  // limit, so the table load starts from flops. The next count is restarted,
  // stepped or held and the next limit is kept or written, so every pairing is
  // compared at once and the CTRL pulses and limit writes from APB only select
  // among the results. Every limit resets above one word, so every flag resets
  // clear.
  function automatic logic limit_reached(
    input logic        from_restart,
    input logic        from_step,
    input logic        written,
    input logic [32:0] count_plus_one,
    input logic [32:0] count_plus_two,
    input logic [31:0] limit,
    input logic [31:0] data
  );
    logic [5:0] reached;

    reached[0] = ({1'b0, limit} <= 33'd1);
    reached[1] = (count_plus_two >= {1'b0, limit});
    reached[2] = (count_plus_one >= {1'b0, limit});
    reached[3] = ({1'b0, data} <= 33'd1);
    reached[4] = (count_plus_two >= {1'b0, data});
    reached[5] = (count_plus_one >= {1'b0, data});

    if (from_restart)
      limit_reached = written ? reached[3] : reached[0];
    else if (from_step)
      limit_reached = written ? reached[4] : reached[1];
    else
      limit_reached = written ? reached[5] : reached[2];
  endfunction

  always_comb phase_step        = busy && phase_count != '1;
  always_comb watchdog_step     = watchdog_count != '1;
  always_comb phase_plus_one    = {1'b0, phase_count} + 33'd1;
  always_comb phase_plus_two    = {1'b0, phase_count} + 33'd2;
  always_comb watchdog_plus_one = {1'b0, watchdog_count} + 33'd1;
  always_comb watchdog_plus_two = {1'b0, watchdog_count} + 33'd2;

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      window_expired   <= 1'b0;
      step_expired     <= 1'b0;
      watchdog_expired <= 1'b0;
    end else begin
      window_expired   <= limit_reached(phase_restart, phase_step, window_write,
                                        phase_plus_one, phase_plus_two, window_words, limit_data);
      step_expired     <= limit_reached(phase_restart, phase_step, step_timeout_write,
                                        phase_plus_one, phase_plus_two, step_timeout, limit_data);
      watchdog_expired <= limit_reached(restart, watchdog_step, watchdog_write,
                                        watchdog_plus_one, watchdog_plus_two, watchdog_words,
                                        limit_data);
    end
  end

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
    end
  end

  // window or step count, in words since the phase began
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      phase_count <= '0;
    else if (phase_restart)
      phase_count <= '0;
    else if (busy && phase_count != '1)
      phase_count <= phase_count + 32'd1;
  end

  // Both count from reset release. WORDS is never cleared, the watchdog
  // restarts at each train_start.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      words          <= '0;
      watchdog_count <= '0;
    end else begin
      if (words != '1)
        words <= words + 32'd1;

      if (restart)
        watchdog_count <= '0;
      else if (watchdog_count != '1)
        watchdog_count <= watchdog_count + 32'd1;
    end
  end

  always_comb status = {state, timeout, trained, window_done, busy};

endmodule
