// ----------------------------------------------------------------------------
// lane_logic.sv           Lane logic top
// ----------------------------------------------------------------------------
//
// Latency. SEG carries the mid code up to the 7th CLK250 edge after the CLK125
// edge that completes the CTRL write setting enable. That edge launches
// symbols 0..7 of the first word (28 ns after the write). The first word is
// the PRBS7 seed word, or the word input sampled on the next CLK125 edge. Its
// symbol 0 takes symbol 00 as post symbol, as lane_stim does.
//
// Commits. The live table takes the whole shadow on the CLK125 edge that
// completes the CTRL write with commit. All 16 lookups of a word happen in one
// CLK125 cycle, so no word mixes two tables. The new table reaches SEG on the
// 3rd CLK250 edge after the write, at the start of a word.

module lane_logic
  import lane_pkg::*;
(
  input  logic        clk125,
  input  logic        clk250,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // data
  input  logic [31:0] word,
  input  logic [31:0] rx_symbols,
  input  logic        rx_valid,
  output logic [63:0] seg
);

  logic                             enable;
  logic                             prbs_select;
  logic                             train_start;
  logic                             commit;
  logic                             train_done;
  logic                             abort;
  logic [31:0]                      window_words;
  logic [31:0]                      step_timeout;
  logic [31:0]                      watchdog_words;
  logic [8:0]                       sequencer_status;
  logic                             lock_seen;
  logic                             sync_lost;
  logic [10:0]                      status;
  logic [31:0]                      words;
  logic [31:0]                      prbs_errors;
  logic                             prbs_errors_clear;
  logic                             table_write;
  logic [5:0]                       table_index;
  logic [CODE_WIDTH-1:0]            table_code;
  logic [CODE_WIDTH-1:0]            shadow_code;
  logic [CODE_WIDTH-1:0]            live_code;
  logic                             table_load;
  logic [ENTRIES-1:0][CODE_WIDTH-1:0] live;
  logic [31:0]                      prbs_word;
  logic [31:0]                      source_word;
  logic [SYMBOLS-1:0][SEGMENTS-1:0] word_segments;

  // registers
  lane_regs regs (
    .clk125, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .enable, .prbs_select, .train_start, .commit, .train_done, .abort,
    .window_words, .step_timeout, .watchdog_words,
    .status, .words, .prbs_errors, .prbs_errors_clear,
    .table_write, .table_index, .table_code, .shadow_code, .live_code
  );

  // sequencer
  train_seq sequencer (
    .clk125, .rst_n,
    .train_start, .commit, .train_done, .abort,
    .window_words, .step_timeout, .watchdog_words,
    .table_load, .words, .status (sequencer_status)
  );

  // tables
  lut_table tables (
    .clk125, .rst_n,
    .table_write, .table_index, .table_code, .shadow_code, .live_code,
    .table_load, .live
  );

  // word source
  prbs7q_gen generator (
    .clk125, .rst_n,
    .run  (enable & prbs_select),
    .word (prbs_word)
  );

  always_comb source_word = prbs_select ? prbs_word : word;

  // equaliser
  lut_eq equaliser (
    .clk125, .rst_n,
    .source_word, .source_valid (enable), .live, .word_segments
  );

  // 2:1 to SEG
  ser2 serialiser (
    .clk125, .clk250, .rst_n, .word_segments, .seg
  );

  // receive checker
  prbs7q_check receive_check (
    .clk125, .rst_n,
    .rx_symbols, .rx_valid,
    .clear  (prbs_errors_clear),
    .errors (prbs_errors),
    .lock_seen,
    .sync_lost
  );

  always_comb status = {sync_lost, lock_seen, sequencer_status};

endmodule
