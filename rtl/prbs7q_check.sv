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
  logic                    locked;
  logic [1:0]              match_count;
  logic [31:0]             expected;
  logic [SYMBOLS-1:0]      symbol_wrong;
  logic [4:0]              wrong_count;
  logic                    word_clean;
  logic [32:0]             errors_sum;

  // compare
  always_comb expected = prbs7_word(state);

  always_comb begin
    wrong_count = '0;
    for (int n = 0; n < SYMBOLS; n++) begin
      symbol_wrong[n] = (rx_symbols[2*n +: 2] != expected[2*n +: 2]);
      wrong_count     = wrong_count + 5'(symbol_wrong[n]);
    end
  end

  // The all-zero state repeats itself, so it never counts towards a lock.
  always_comb word_clean = (symbol_wrong == '0) & (state != '0);

  // Searching, the state is reloaded from the received bits. Once locked it
  // runs free, so one wrong symbol counts once.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      state       <= PRBS7_SEED;
      locked      <= 1'b0;
      match_count <= '0;
    end else if (rx_valid) begin
      if (locked) begin
        state <= prbs7_state_after(expected);
        if (int'(wrong_count) >= UNLOCK_ERRORS) begin
          locked      <= 1'b0;
          match_count <= '0;
        end
      end else begin
        state <= prbs7_state_after(rx_symbols);
        if (!word_clean)
          match_count <= '0;
        else if (int'(match_count) + 1 >= LOCK_WORDS)
          locked <= 1'b1;
        else
          match_count <= match_count + 2'd1;
      end
    end
  end

  // saturating count
  always_comb errors_sum = {1'b0, errors} + 33'(wrong_count);

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      errors <= '0;
    else if (clear)
      errors <= '0;
    else if (rx_valid & locked)
      errors <= errors_sum[32] ? '1 : errors_sum[31:0];
  end

endmodule
