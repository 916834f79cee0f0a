// ----------------------------------------------------------------------------
// seg_check_tb.sv         Lane logic against the C stimulus writer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seg_check_tb;

  localparam logic [63:0] SEG_MID    = 64'h0000_ffff_ffff_ffff;
  localparam int          MAX_LINES  = 4096;
  localparam int          MAX_EDGES  = 1 << 16;
  localparam int          POLL_LIMIT = 2000;

  // register offsets
  localparam logic [11:0] CTRL         = 12'h000;
  localparam logic [11:0] STATUS       = 12'h004;
  localparam logic [11:0] WINDOW       = 12'h008;
  localparam logic [11:0] STEP_TIMEOUT = 12'h00c;
  localparam logic [11:0] WATCHDOG     = 12'h010;
  localparam logic [11:0] WORDS        = 12'h014;
  localparam logic [11:0] PRBS_ERRORS  = 12'h018;
  localparam logic [11:0] TABLE        = 12'h100;
  localparam logic [11:0] LIVE         = 12'h200;

  // CTRL fields
  localparam logic [31:0] ENABLE      = 32'h01;
  localparam logic [31:0] PRBS_SELECT = 32'h02;
  localparam logic [31:0] TRAIN_START = 32'h04;
  localparam logic [31:0] COMMIT      = 32'h08;
  localparam logic [31:0] TRAIN_DONE  = 32'h10;
  localparam logic [31:0] ABORT       = 32'h20;

  logic        clk125  = 1'b0;
  logic        clk250  = 1'b0;
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [11:0] paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [31:0] word       = '0;
  logic [31:0] rx_symbols = '0;
  logic        rx_valid   = 1'b0;
  logic [63:0] seg;

  lane_logic dut (.*);

  // stimulus from lane_stim, first-cut and reset tables
  localparam int FIRST_CUT = 0;
  localparam int RESET     = 1;

  logic [6:0]  first_cut_table [64];
  logic [6:0]  reset_table     [64];
  logic [63:0] first_cut_seg   [MAX_LINES];
  logic [63:0] reset_seg       [MAX_LINES];
  int          lead_in;
  int          symbols;
  int          prbs_lines;

  // SEG launched by each CLK250 edge, edge e at 4e ns
  logic [63:0] seg_log [MAX_EDGES];
  int          edge_count = 0;

  int failures = 0;
  int reset_table_failures;
  int table_write_failures;
  int enable_latency;
  int seg_compared;
  int seg_mismatches;
  int disable_failures;
  int commit_latency;
  int commit_offset;
  int commit_mismatches;
  int word_latency;
  int word_mismatches;
  int prbs_errors_unlocked;
  int prbs_errors_clean;
  int checker_failures = 0;
  int prbs_errors_injected;
  int sequencer_failures;

  // ==========================================================================
  // Clocks and SEG record
  // ==========================================================================

  // CLK250 and CLK125 rise together
  initial begin
    forever begin
      clk250 = 1'b1;
      clk125 = ~clk125;
      #2;
      clk250 = 1'b0;
      #2;
    end
  end

  always @(posedge clk250) begin
    #0.5;
    if (edge_count < MAX_EDGES)
      seg_log[edge_count] = seg;
    edge_count++;
  end

  // ==========================================================================
  // PRBS7 as in the C reference, kept apart from the RTL package
  // ==========================================================================

  task automatic reference_word(inout logic [6:0] state, output logic [31:0] bits);
    logic feedback;

    for (int index = 0; index < 32; index++) begin
      feedback    = state[6] ^ state[5];
      state       = {state[5:0], feedback};
      bits[index] = feedback;
    end
  endtask

  // word input and receive drivers, changed 1 ns after each CLK125 edge
  logic       word_run = 1'b0;
  logic [6:0] word_state;
  logic       rx_run = 1'b0;
  logic [6:0] rx_state;
  int         rx_inject = -1;
  int         rx_count  = 0;

  always @(posedge clk125) begin
    #1;
    if (word_run)
      reference_word(word_state, word);
    if (rx_run) begin
      rx_valid = ~rx_valid;
      if (rx_valid) begin
        reference_word(rx_state, rx_symbols);
        if (rx_count == rx_inject)
          rx_symbols[11:10] = rx_symbols[11:10] ^ 2'b01;
        rx_count++;
      end
    end
  end

  // ==========================================================================
  // APB
  // ==========================================================================

  // starts 1 ns after a CLK125 edge and ends 1 ns after the access edge
  task automatic apb(input logic write, input logic [11:0] address, input logic [31:0] data,
                     output logic [31:0] read_data, output logic error, output int access_edge);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge clk125);
    #1 penable = 1'b1;
    @(posedge clk125);
    read_data   = prdata;
    error       = pslverr;
    access_edge = edge_count;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write_reg(input logic [11:0] address, input logic [31:0] data,
                           output int access_edge);
    logic [31:0] unused_data;
    logic        error;

    apb(1'b1, address, data, unused_data, error, access_edge);
    if (error) begin
      $display("seg_check: write of %03h raised PSLVERR", address);
      failures++;
    end
  endtask

  task automatic write(input logic [11:0] address, input logic [31:0] data);
    int access_edge;

    write_reg(address, data, access_edge);
  endtask

  task automatic read(input logic [11:0] address, output logic [31:0] data);
    logic error;
    int   access_edge;

    apb(1'b0, address, '0, data, error, access_edge);
    if (error) begin
      $display("seg_check: read of %03h raised PSLVERR", address);
      failures++;
    end
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(posedge clk125);
    #1;
  endtask

  // ==========================================================================
  // Checks
  // ==========================================================================

  function automatic int reset_code(input int address);
    case ((address >> 2) & 3)
      0:       return 0;
      1:       return 42;
      3:       return 85;
      default: return 127;
    endcase
  endfunction

  function automatic logic [6:0] table_code(input int source, input int address);
    return (source == RESET) ? reset_table[address] : first_cut_table[address];
  endfunction

  function automatic logic [63:0] stim_seg(input int source, input int line);
    return (source == RESET) ? reset_seg[lead_in + line] : first_cut_seg[lead_in + line];
  endfunction

  task automatic check_table(input logic [11:0] base, input int source, inout int count);
    logic [31:0] data;

    for (int address = 0; address < 64; address++) begin
      read(base + 12'(4 * address), data);
      if (data !== {25'd0, table_code(source, address)}) begin
        if (count < 4)
          $display("seg_check: %03h reads %0d, expected %0d", base + 12'(4 * address),
                   data, table_code(source, address));
        count++;
      end
    end
  endtask

  task automatic load_table(input int source);
    for (int address = 0; address < 64; address++)
      write(TABLE + 12'(4 * address), {25'd0, table_code(source, address)});
  endtask

  // first CLK250 edge after start that launches something other than mid code
  function automatic int first_data_edge(input int start, input int limit);
    for (int e = start + 1; e <= start + limit; e++)
      if (seg_log[e] !== SEG_MID)
        return e;
    return -1;
  endfunction

  function automatic int compare_seg(input int first_edge, input int lines, input int source);
    int mismatches = 0;

    for (int line = 0; line < lines; line++) begin
      if (seg_log[first_edge + line] !== stim_seg(source, line)) begin
        if (mismatches < 4)
          $display("seg_check: PRBS cycle %0d SEG %016h, expected %016h", line,
                   seg_log[first_edge + line], stim_seg(source, line));
        mismatches++;
      end
    end
    return mismatches;
  endfunction

  function automatic int field(input logic [31:0] status, input int position, input int width);
    return int'((status >> position) & ((32'd1 << width) - 1));
  endfunction

  task automatic expect_status(input string step, input int busy, input int window_done,
                               input int trained, input int timeout, input int state,
                               input int failed);
    logic [31:0] status;

    read(STATUS, status);
    if (field(status, 0, 1) != busy || field(status, 1, 1) != window_done ||
        field(status, 2, 1) != trained || field(status, 3, 1) != timeout ||
        field(status, 4, 4) != state || field(status, 8, 1) != failed) begin
      $display("seg_check: %s, STATUS %03h, expected busy %0d window_done %0d trained %0d timeout %0d state %0d failed %0d",
               step, status[10:0], busy, window_done, trained, timeout, state, failed);
      sequencer_failures++;
    end
  endtask

  // polls STATUS until a field is set, returns the polls or -1
  task automatic poll_status(input int position, output int polls);
    logic [31:0] status;

    polls = -1;
    for (int poll = 0; poll < POLL_LIMIT; poll++) begin
      read(STATUS, status);
      if (status[position]) begin
        polls = poll;
        break;
      end
    end
  endtask

  // ==========================================================================
  // Stimulus files
  // ==========================================================================

  task automatic read_stimulus();
    string first_cut_dir;
    string reset_dir;

    if (!$value$plusargs("first_cut=%s", first_cut_dir) ||
        !$value$plusargs("reset=%s", reset_dir)) begin
      $display("seg_check: +first_cut=DIR and +reset=DIR are needed");
      $finish;
    end
    if (!$value$plusargs("symbols=%d", symbols) || symbols % 8 != 0 ||
        symbols / 8 + lead_in > MAX_LINES) begin
      $display("seg_check: +symbols=N is needed, a multiple of 8");
      $finish;
    end
    prbs_lines = symbols / 8;
    for (int index = 0; index < MAX_LINES; index++) begin
      first_cut_seg[index] = 'x;
      reset_seg[index]     = 'x;
    end
    $readmemh({first_cut_dir, "/table.hex"}, first_cut_table);
    $readmemh({first_cut_dir, "/seg.hex"}, first_cut_seg, 0, lead_in + prbs_lines - 1);
    $readmemh({reset_dir, "/table.hex"}, reset_table);
    $readmemh({reset_dir, "/seg.hex"}, reset_seg, 0, lead_in + prbs_lines - 1);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    logic [31:0] data;
    logic        error;
    int          access_edge;
    int          first_edge;
    int          polls;
    int          words_before;
    int          words_after;

    if (!$value$plusargs("lead_in=%d", lead_in))
      lead_in = 8;
    read_stimulus();
    for (int line = 0; line < lead_in + prbs_lines; line++)
      if ($isunknown(first_cut_seg[line]) || $isunknown(reset_seg[line])) begin
        $display("seg_check: seg.hex holds fewer than %0d lines", lead_in + prbs_lines);
        $finish;
      end

    // reset
    repeat (4) @(posedge clk125);
    #1 rst_n = 1'b1;
    idle(4);

    // reset table in both halves, and the stimulus writer agrees
    reset_table_failures = 0;
    for (int address = 0; address < 64; address++)
      if (reset_table[address] !== 7'(reset_code(address)))
        reset_table_failures++;
    check_table(TABLE, RESET, reset_table_failures);
    check_table(LIVE, RESET, reset_table_failures);
    if (first_cut_seg[0] !== SEG_MID)
      reset_table_failures++;

    // first-cut table: shadow, then live after commit
    table_write_failures = 0;
    load_table(FIRST_CUT);
    check_table(TABLE, FIRST_CUT, table_write_failures);
    check_table(LIVE, RESET, table_write_failures);
    write(CTRL, COMMIT);
    check_table(LIVE, FIRST_CUT, table_write_failures);

    // ------------------------------------------------------------------------
    // PRBS7Q from enable against seg.hex
    // ------------------------------------------------------------------------

    write_reg(CTRL, ENABLE | PRBS_SELECT, access_edge);
    idle(prbs_lines / 2 + 8);
    first_edge     = first_data_edge(access_edge, 64);
    enable_latency = first_edge - access_edge;
    seg_compared   = prbs_lines;
    seg_mismatches = (first_edge < 0) ? prbs_lines : compare_seg(first_edge, prbs_lines, FIRST_CUT);

    // back to the mid code
    write_reg(CTRL, 32'd0, access_edge);
    idle(16);
    disable_failures = 0;
    for (int e = access_edge + enable_latency; e < access_edge + 32; e++)
      if (seg_log[e] !== SEG_MID)
        disable_failures++;

    // ------------------------------------------------------------------------
    // Commit while running: first-cut table to reset table
    // ------------------------------------------------------------------------

    load_table(RESET);
    write_reg(CTRL, ENABLE | PRBS_SELECT, access_edge);
    idle(40);
    first_edge = first_data_edge(access_edge, 64);
    write_reg(CTRL, ENABLE | PRBS_SELECT | COMMIT, access_edge);
    idle(prbs_lines / 2 + 8);

    // each cycle comes from one table, switching once at commit_offset
    commit_offset     = -1;
    commit_mismatches = 0;
    for (int line = 0; line < prbs_lines; line++) begin
      logic [63:0] value;

      value = seg_log[first_edge + line];
      if (commit_offset < 0 && value === stim_seg(RESET, line) &&
          value !== stim_seg(FIRST_CUT, line))
        commit_offset = line;
      if (value !== stim_seg((commit_offset < 0) ? FIRST_CUT : RESET, line))
        commit_mismatches++;
    end
    commit_latency = (commit_offset < 0) ? -1 : first_edge + commit_offset - access_edge;
    if (commit_offset < 0 || commit_offset % 2 != 0)
      commit_mismatches++;

    write(CTRL, 32'd0);
    idle(8);

    // ------------------------------------------------------------------------
    // Word input carrying the same PRBS, reset table live
    // ------------------------------------------------------------------------

    // the word for the first cycle is set up front, the driver follows
    word_state = 7'h7f;
    reference_word(word_state, word);
    write_reg(CTRL, ENABLE, access_edge);
    #0.5 word_run = 1'b1;
    idle(prbs_lines / 2 + 8);
    first_edge      = first_data_edge(access_edge, 64);
    word_latency    = first_edge - access_edge;
    word_mismatches = (first_edge < 0) ? prbs_lines : compare_seg(first_edge, prbs_lines, RESET);
    write(CTRL, 32'd0);
    word_run = 1'b0;

    // ------------------------------------------------------------------------
    // Receive checker: lock, then one injected symbol error
    // ------------------------------------------------------------------------

    // zero words must not lock the checker, and count every symbol
    rx_valid   = 1'b1;
    rx_symbols = '0;
    idle(12);
    read(PRBS_ERRORS, data);
    prbs_errors_unlocked = int'(data);
    read(STATUS, data);
    if (data[9] || data[10]) checker_failures++;

    rx_state  = 7'h35;
    rx_run    = 1'b1;
    idle(40);
    read(STATUS, data);
    if (!data[9] || data[10]) checker_failures++;
    write(PRBS_ERRORS, 32'd0);
    idle(20);
    read(PRBS_ERRORS, data);
    prbs_errors_clean = int'(data);

    write(PRBS_ERRORS, 32'd0);
    rx_inject = rx_count + 4;
    idle(40);
    read(PRBS_ERRORS, data);
    prbs_errors_injected = int'(data);

    write(PRBS_ERRORS, 32'd0);
    read(PRBS_ERRORS, data);
    if (data != 0)
      prbs_errors_injected = -1;
    rx_run = 1'b0;

    // zero words while locked lose the lock, and a clear starts both flags
    // again from the checker's state
    rx_valid   = 1'b1;
    rx_symbols = '0;
    idle(6);
    read(STATUS, data);
    if (!data[9] || !data[10]) checker_failures++;
    write(PRBS_ERRORS, 32'd0);
    read(STATUS, data);
    if (data[9] || data[10]) checker_failures++;
    rx_valid = 1'b0;

    // ------------------------------------------------------------------------
    // Sequencer, registers and decode
    // ------------------------------------------------------------------------

    sequencer_failures = 0;

    read(WINDOW, data);
    if (data != 256) sequencer_failures++;
    read(STEP_TIMEOUT, data);
    if (data != 4096) sequencer_failures++;
    read(WATCHDOG, data);
    if (data != 125000) sequencer_failures++;
    read(WORDS, data);
    words_before = int'(data);
    idle(10);
    read(WORDS, data);
    if (int'(data) - words_before != 12) sequencer_failures++;

    // unmapped and unaligned
    apb(1'b0, 12'h01c, '0, data, error, access_edge);
    if (!error || data != 0) sequencer_failures++;
    apb(1'b0, 12'h101, '0, data, error, access_edge);
    if (!error || data != 0) sequencer_failures++;
    apb(1'b1, 12'h300, 32'd5, data, error, access_edge);
    if (!error) sequencer_failures++;
    read(CTRL, data);
    if (data != 0) sequencer_failures++;

    write(WINDOW, 32'd20);
    write(STEP_TIMEOUT, 32'd30);
    write(WATCHDOG, 32'd1000);
    expect_status("after reset", 0, 0, 0, 0, 0, 0);

    // window, fit, commit, window again
    write(CTRL, TRAIN_START);
    expect_status("train_start", 1, 0, 0, 0, 1, 0);
    poll_status(1, polls);
    if (polls < 0) sequencer_failures++;
    expect_status("window done", 1, 1, 0, 0, 2, 0);
    write(TABLE, 32'd99);
    write(CTRL, COMMIT);
    expect_status("commit in FIT", 1, 0, 0, 0, 1, 0);
    read(LIVE, data);
    if (data != 99) sequencer_failures++;

    // step time-out, commit ignored
    poll_status(1, polls);
    if (polls < 0) sequencer_failures++;
    poll_status(3, polls);
    if (polls < 0) sequencer_failures++;
    expect_status("step time-out", 0, 1, 0, 1, 4, 0);
    write(TABLE, 32'd77);
    write(CTRL, COMMIT);
    idle(2);
    read(LIVE, data);
    if (data != 99) sequencer_failures++;

    // restart clears the flag, train_done ends it
    write(CTRL, TRAIN_START);
    expect_status("restart", 1, 0, 0, 0, 1, 0);
    poll_status(1, polls);
    write(CTRL, TRAIN_DONE);
    expect_status("train_done", 0, 1, 1, 0, 3, 0);

    // a commit in DONE loads the table
    write(CTRL, COMMIT);
    read(LIVE, data);
    if (data != 77) sequencer_failures++;

    // watchdog, counted from train_start
    write(WINDOW, 32'd100000);
    write(WATCHDOG, 32'd200);
    read(WORDS, data);
    words_before = int'(data);
    write(CTRL, TRAIN_START);
    poll_status(3, polls);
    read(WORDS, data);
    words_after = int'(data);
    expect_status("watchdog", 0, 0, 0, 1, 4, 0);
    if (words_after - words_before < 200 || words_after - words_before > 212) begin
      $display("seg_check: watchdog fired %0d words after train_start", words_after - words_before);
      sequencer_failures++;
    end

    // abort
    write(CTRL, ABORT);
    expect_status("abort", 0, 0, 0, 1, 0, 0);
    write(CTRL, TRAIN_START);
    write(CTRL, ABORT);
    expect_status("abort in WINDOW", 0, 0, 0, 0, 0, 1);

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    failures += reset_table_failures + table_write_failures + seg_mismatches + disable_failures +
                commit_mismatches + word_mismatches + sequencer_failures;
    if (enable_latency != 7 || word_latency != 7 || commit_latency != 3)
      failures++;
    if (prbs_errors_clean != 0 || prbs_errors_injected != 1)
      failures++;
    // the checker's input register still holds the twelfth zero word
    if (prbs_errors_unlocked < 11 * 16 || prbs_errors_unlocked % 16 != 0)
      failures++;
    failures += checker_failures;

    $display("reset_table_failures = %0d", reset_table_failures);
    $display("table_write_failures = %0d", table_write_failures);
    $display("enable_latency_clk250 = %0d", enable_latency);
    $display("seg_words_compared = %0d", seg_compared);
    $display("seg_mismatches = %0d", seg_mismatches);
    $display("disable_failures = %0d", disable_failures);
    $display("commit_latency_clk250 = %0d", commit_latency);
    $display("commit_mismatches = %0d", commit_mismatches);
    $display("word_latency_clk250 = %0d", word_latency);
    $display("word_mismatches = %0d", word_mismatches);
    $display("prbs_errors_unlocked = %0d", prbs_errors_unlocked);
    $display("prbs_errors_clean = %0d", prbs_errors_clean);
    $display("checker_failures = %0d", checker_failures);
    $display("prbs_errors_injected = %0d", prbs_errors_injected);
    $display("sequencer_failures = %0d", sequencer_failures);
    $display("check_failures = %0d", failures);
    $finish;
  end

endmodule
