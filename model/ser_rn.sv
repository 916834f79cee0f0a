// ----------------------------------------------------------------------------
// ser_rn.sv               Latch muxes and serialisers, slot timing
// ----------------------------------------------------------------------------

// Symbol times are counted from the CLK250 edge that launched the SEG word.
// Symbol k + 4h of a word starts its slot at the pad at
//
//   t = t_launch + slot_start_s_k + h * 4 * ui_s
//
// so slot_start_s_k holds every fixed latency between the launch edge and
// the pad (capture on CK250A, mux2_latch, ser4). The model adds none of its
// own. The word is taken on the CLK250 edge after its launch, which stands
// for the CK250A capture 3.5 ns after CLK250; that edge only orders the
// simulation and does not enter the symbol times. Streams 2 and 3 change
// their ser4 inputs half a quarter-rate period after streams 0 and 1, which
// leaves their slots in the same 2 ns period, so symbols 0..7 leave in order.

module ser_rn
  import lane_params::*;
(
  input  logic                clk250,
  input  logic                restart,
  input  logic [63:0]         seg,

  output logic                word_valid,
  output real                 launch_s,
  output logic [SEGMENTS-1:0] symbol_segments [8],
  output real                 symbol_start_s  [8],
  output real                 grid_origin_s
);

  real ui_s;
  real slot_start_s [SLOTS];
  real previous_edge_s;

  initial begin
    ui_s = positive("ui_s");
    for (int slot = 0; slot < SLOTS; slot++)
      slot_start_s[slot] = value($sformatf("slot_start_s_%0d", slot));
  end

  // uniform symbol grid through the mean slot position, for the far end
  always_comb begin
    grid_origin_s = 0.0;
    for (int slot = 0; slot < SLOTS; slot++)
      grid_origin_s += (slot_start_s[slot] - slot * ui_s) / SLOTS;
  end

  // segment g of symbol k + 4h sits in SEG bit 8g + 2k + h
  function automatic logic [SEGMENTS-1:0] segments_of(logic [63:0] seg_word, int symbol);
    logic [SEGMENTS-1:0] segments;

    for (int segment = 0; segment < SEGMENTS; segment++)
      segments[segment] = seg_word[8 * segment + 2 * (symbol % 4) + symbol / 4];
    return segments;
  endfunction

  // capture
  always_ff @(posedge clk250) begin
    previous_edge_s <= $realtime;
    word_valid      <= !restart;
    launch_s        <= previous_edge_s;

    for (int symbol = 0; symbol < 8; symbol++) begin
      symbol_segments[symbol] <= segments_of(seg, symbol);
      symbol_start_s[symbol]  <= previous_edge_s + slot_start_s[symbol % 4]
                                 + (symbol / 4) * 4.0 * ui_s;
    end
  end

endmodule
