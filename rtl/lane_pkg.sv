// ----------------------------------------------------------------------------
// lane_pkg.sv             Lane constants, PRBS7 and segment split
// ----------------------------------------------------------------------------

package lane_pkg;

  // sizes
  localparam int SYMBOLS    = 16;
  localparam int ENTRIES    = 64;
  localparam int CODE_WIDTH = 7;
  localparam int SEGMENTS   = 8;

  // codes
  localparam logic [CODE_WIDTH-1:0] CODE_MID   = 7'd63;
  localparam logic [6:0]            PRBS7_SEED = 7'h7f;

  // 32 bits of x^7 + x^6 + 1 from a state, first bit in bit 0
  function automatic logic [31:0] prbs7_word(input logic [6:0] state);
    logic [6:0] shift;
    logic       bit_out;

    shift = state;
    for (int index = 0; index < 32; index++) begin
      bit_out           = shift[6] ^ shift[5];
      prbs7_word[index] = bit_out;
      shift             = {shift[5:0], bit_out};
    end
  endfunction

  // state after a word holds its last seven bits, the newest in bit 0
  function automatic logic [6:0] prbs7_state_after(input logic [31:0] word);
    for (int index = 0; index < 7; index++)
      prbs7_state_after[index] = word[31 - index];
  endfunction

  // bits 4:0 binary B0..B4, bits 7:5 thermometer T0..T2
  function automatic logic [SEGMENTS-1:0] segment_split(input logic [CODE_WIDTH-1:0] code);
    segment_split[4:0] = code[4:0];
    segment_split[5]   = (code[6:5] >= 2'd1);
    segment_split[6]   = (code[6:5] >= 2'd2);
    segment_split[7]   = (code[6:5] == 2'd3);
  endfunction

  // plain PAM4 by main symbol, codes 0, 42, 85, 127 by level
  function automatic logic [CODE_WIDTH-1:0] reset_code(input logic [1:0] main_symbol);
    case (main_symbol)
      2'b00:   reset_code = 7'd0;
      2'b01:   reset_code = 7'd42;
      2'b11:   reset_code = 7'd85;
      default: reset_code = 7'd127;
    endcase
  endfunction

endpackage
