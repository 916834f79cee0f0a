// ----------------------------------------------------------------------------
// prbs7q_check.sv         Self-synchronising PRBS7 symbol error counter
// ----------------------------------------------------------------------------

module prbs7q_check
  import lane_pkg::*;
(
  input  logic        clk125,
  input  logic        rst_n,
  input  logic [31:0] rx_symbols,
  input  logic        rx_valid,
  input  logic        clear,
  output logic [31:0] errors
);

  // clean words in a row to lock, and symbol errors in one word that unlock
  localparam int LOCK_WORDS    = 2;
  localparam int UNLOCK_ERRORS = 8;

  logic [6:0]              state;
  logic [6:0]              state_next;
  logic [31:0]             expected;
  logic                    locked;
  logic [1:0]              match_count;
  logic [SYMBOLS-1:0]      symbol_wrong;
  logic [3:0]              low_wrong;
  logic [3:0]              high_wrong;
  logic [4:0]              wrong_count;
  logic                    many_wrong;
  logic                    word_clean;
  logic [31:0]             counted;
  logic [4:0]              pending;
  logic [5:0]              low_sum;
  logic                    high_full;
  logic [26:0]             high_next;

  // compare, and count each half of the word
  always_comb begin
    low_wrong  = '0;
    high_wrong = '0;
    for (int n = 0; n < SYMBOLS; n++)
      symbol_wrong[n] = (rx_symbols[2*n +: 2] != expected[2*n +: 2]);
    for (int n = 0; n < SYMBOLS / 2; n++) begin
      low_wrong  = low_wrong + 4'(symbol_wrong[n]);
      high_wrong = high_wrong + 4'(symbol_wrong[n + SYMBOLS / 2]);
    end
  end

  always_comb wrong_count = {1'b0, low_wrong} + {1'b0, high_wrong};

  // At least UNLOCK_ERRORS (8) wrong: a whole half wrong, or the halves' low
  // three bits adding up to 8. This keeps the sum's full carry off the lock
  // path, and holds only for a threshold of 8.
  always_comb many_wrong = low_wrong[3] | high_wrong[3] |
                           (({1'b0, low_wrong[2:0]} + {1'b0, high_wrong[2:0]}) >=
                            4'(UNLOCK_ERRORS));

  // The all-zero state repeats itself, so it never counts towards a lock.
  always_comb word_clean = (symbol_wrong == '0) & (state != '0);

  // Searching, the state is reloaded from the received bits. Once locked it
  // runs free, so one wrong symbol counts once.
  always_comb begin
    if (locked)
      state_next = prbs7_state_after(expected);
    else
      state_next = prbs7_state_after(rx_symbols);
  end

  // The expected word is registered beside the state that it follows from,
  // so the compare does not wait for the PRBS network at the slow corner.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      state    <= PRBS7_SEED;
      expected <= prbs7_word(PRBS7_SEED);
    end else if (rx_valid) begin
      state    <= state_next;
      expected <= prbs7_word(state_next);
    end
  end

  // lock
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      match_count <= '0;
    end else if (rx_valid) begin
      if (locked) begin
        if (many_wrong) begin
          locked      <= 1'b0;
          match_count <= '0;
        end
      end else begin
        if (!word_clean)
          match_count <= '0;
        else if (int'(match_count) + 1 >= LOCK_WORDS)
          locked <= 1'b1;
        else
          match_count <= match_count + 2'd1;
      end
    end
  end

  // Saturating count, held as the errors summed so far (counted) and the count
  // of the last word (pending). ERRORS reads their sum, which is the count
  // through that word, so the popcount and the 32-bit sum fall in separate
  // cycles with no change at the port.
  always_comb low_sum   = {1'b0, counted[4:0]} + {1'b0, pending};
  always_comb high_full = &counted[31:5];
  always_comb high_next = counted[31:5] + 27'd1;

  always_comb begin
    if (!low_sum[5])
      errors = {counted[31:5], low_sum[4:0]};
    else if (high_full)
      errors = '1;
    else
      errors = {high_next, low_sum[4:0]};
  end

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      counted <= '0;
      pending <= '0;
    end else if (clear) begin
      counted <= '0;
      pending <= '0;
    end else begin
      counted <= errors;
      pending <= (rx_valid & locked) ? wrong_count : '0;
    end
  end

endmodule
