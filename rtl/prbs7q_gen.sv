// ----------------------------------------------------------------------------
// prbs7q_gen.sv           PRBS7 word source, two bits a symbol
// ----------------------------------------------------------------------------

module prbs7q_gen
  import lane_pkg::*;
(
  input  logic        clk125,
  input  logic        rst_n,
  input  logic        run,
  output logic [31:0] word
);

  logic [6:0] state;

  always_comb word = prbs7_word(state);

  // held at the seed while stopped, so each run starts from the seed
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      state <= PRBS7_SEED;
    else if (run)
      state <= prbs7_state_after(word);
    else
      state <= PRBS7_SEED;
  end

endmodule
