// ----------------------------------------------------------------------------
// reset_test.sv           Unknown output bits after reset release
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES   = 400;

  logic        clk125 = 1'b0;
  logic        clk250 = 1'b0;
  logic        rst_n  = 1'b0;
  logic        psel   = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [11:0] paddr  = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [31:0] word       = 32'h1234_5678;
  logic [31:0] rx_symbols = 32'h9abc_def0;
  logic        rx_valid   = 1'b1;
  logic [63:0] seg;

  int unknowns = 0;
  int edges    = 0;
  bit running  = 1'b0;

  lane_logic dut (.*);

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

  // outputs seen on both CLK125 edges after release
  function automatic int unknown_bits();
    logic [97:0] outputs;
    int          count = 0;

    outputs = {prdata, pready, pslverr, seg};
    foreach (outputs[index])
      if ($isunknown(outputs[index]))
        count++;
    return count;
  endfunction

  always @(clk125) begin
    if (running) begin
      unknowns += unknown_bits();
      edges++;
    end
  end

  // received words change every cycle
  always @(posedge clk125)
    rx_symbols <= {rx_symbols[30:0], rx_symbols[31] ^ rx_symbols[28]};

  initial begin
    repeat (RESET_CYCLES) @(posedge clk125);
    #1 rst_n = 1'b1;
    running = 1'b1;

    repeat (RUN_CYCLES) @(posedge clk125);
    running = 1'b0;

    $display("reset_edges = %0d", edges);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
