// ----------------------------------------------------------------------------
// lut_eq.sv               Table addressing, lookups and segment encoding
// ----------------------------------------------------------------------------

module lut_eq
  import lane_pkg::*;
(
  input  logic                                 clk125,
  input  logic                                 rst_n,

  input  logic [31:0]                          source_word,
  input  logic                                 source_valid,
  input  logic [ENTRIES-1:0][CODE_WIDTH-1:0]   live,

  // symbol-major, segments of symbol n in [n]
  output logic [SYMBOLS-1:0][SEGMENTS-1:0]     word_segments
);

  localparam logic [SEGMENTS-1:0] SEGMENTS_MID = segment_split(CODE_MID);

  logic [31:0]                      ahead_word;
  logic                             ahead_valid;
  logic [31:0]                      current_word;
  logic                             current_valid;
  logic [1:0]                       previous_symbol;
  logic [35:0]                      stream;
  logic [SYMBOLS-1:0][5:0]          address;
  logic [SYMBOLS-1:0][SEGMENTS-1:0] segments;

  // Each word needs symbol 0 of the word after it, so the lookups run on the
  // word held one stage behind the input.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      ahead_word      <= '0;
      ahead_valid     <= 1'b0;
      current_word    <= '0;
      current_valid   <= 1'b0;
      previous_symbol <= 2'b00;
    end else begin
      ahead_word      <= source_valid ? source_word : '0;
      ahead_valid     <= source_valid;
      current_word    <= ahead_word;
      current_valid   <= ahead_valid;
      previous_symbol <= current_valid ? current_word[31:30] : 2'b00;
    end
  end

  // {pre, main, post} is a 6-bit slice of the symbol stream
  always_comb stream = {ahead_word[1:0], current_word, previous_symbol};

  always_comb begin
    for (int n = 0; n < SYMBOLS; n++)
      address[n] = stream[2*n +: 6];
  end

  // lookups and segment split
  always_comb begin
    for (int n = 0; n < SYMBOLS; n++)
      segments[n] = segment_split(live[address[n]]);
  end

  // mid code on every symbol of a word sent while disabled
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      word_segments <= {SYMBOLS{SEGMENTS_MID}};
    else if (current_valid)
      word_segments <= segments;
    else
      word_segments <= {SYMBOLS{SEGMENTS_MID}};
  end

endmodule
