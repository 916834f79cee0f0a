// ----------------------------------------------------------------------------
// ser2.sv                 2:1 stage from CLK125 words to SEG
// ----------------------------------------------------------------------------

module ser2
  import lane_pkg::*;
(
  input  logic                             clk125,
  input  logic                             clk250,
  input  logic                             rst_n,
  input  logic [SYMBOLS-1:0][SEGMENTS-1:0] word_segments,
  output logic [63:0]                      seg
);

  // mid code 63 on all eight symbols, segment g in byte g
  localparam logic [63:0] SEG_MID = 64'h0000_ffff_ffff_ffff;

  logic        word_toggle;
  logic        toggle_seen;
  logic        load_second;
  logic [63:0] first_half;
  logic [63:0] second_half;
  logic [63:0] seg_from_mid;
  logic [8*SYMBOLS-1:0] flat;

  // SEG bit 8g + 2k + h carries segment g of symbol k + 4h
  always_comb flat = word_segments;

  always_comb begin
    for (int g = 0; g < SEGMENTS; g++) begin
      for (int k = 0; k < 4; k++) begin
        for (int h = 0; h < 2; h++) begin
          first_half[8*g + 2*k + h]  = flat[8*(k + 4*h) + g];
          second_half[8*g + 2*k + h] = flat[8*(8 + k + 4*h) + g];
        end
      end
    end
  end

  // word parity on CLK125
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)
      word_toggle <= 1'b0;
    else
      word_toggle <= ~word_toggle;
  end

  // Half select on CLK250. On the CLK250 edge that CLK125 shares, the toggle
  // still shows the previous word's parity and matches toggle_seen; on the
  // edge between, it differs. load_second is therefore set for the edge that
  // ends each CLK125 cycle, whenever the reset is released.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      load_second <= 1'b0;
    end else begin
      toggle_seen <= word_toggle;
      load_second <= (word_toggle != toggle_seen);
    end
  end

  // Clock crossing. CLK250 and CLK125 come from one divider and rise
  // together, so the paths from the CLK125 flops (word_segments, word_toggle)
  // into the CLK250 flops are timed as one synchronous clock group and must
  // not be cut as asynchronous. Setup is checked against the CLK250 edge 4 ns
  // after the launch, hold against the shared edge. Symbols 0..7 are taken on
  // the middle edge and symbols 8..15 on the shared edge that ends the word.
  //
  // SEG is registered as its difference from the mid code, so that every SEG
  // flip-flop clears to 0. The kit's set flip-flop is about 0.6 ns slower from
  // clock to Q at the slow corner, which the SEG window cannot spare.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      seg_from_mid <= '0;
    else if (load_second)
      seg_from_mid <= second_half ^ SEG_MID;
    else
      seg_from_mid <= first_half ^ SEG_MID;
  end

  always_comb seg = seg_from_mid ^ SEG_MID;

endmodule
