// ----------------------------------------------------------------------------
// lut_table.sv            Shadow and live 64 x 7 tables
// ----------------------------------------------------------------------------

module lut_table
  import lane_pkg::*;
(
  input  logic                                 clk125,
  input  logic                                 rst_n,

  // APB side
  input  logic                                 table_write,
  input  logic [5:0]                           table_index,
  input  logic [CODE_WIDTH-1:0]                table_code,
  output logic [CODE_WIDTH-1:0]                shadow_code,
  output logic [CODE_WIDTH-1:0]                live_code,

  // copy shadow to live on this edge
  input  logic                                 table_load,

  output logic [ENTRIES-1:0][CODE_WIDTH-1:0]   live
);

  logic [ENTRIES-1:0][CODE_WIDTH-1:0] shadow;

  // shadow
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      for (int address = 0; address < ENTRIES; address++)
        shadow[address] <= reset_code(2'(address >> 2));
    end else if (table_write) begin
      shadow[table_index] <= table_code;
    end
  end

  // Every lookup of a word happens in one CLK125 cycle, so a copy on a CLK125
  // edge is a word boundary and no word mixes the two tables.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      for (int address = 0; address < ENTRIES; address++)
        live[address] <= reset_code(2'(address >> 2));
    end else if (table_load) begin
      live <= shadow;
    end
  end

  // read back
  always_comb shadow_code = shadow[table_index];
  always_comb live_code   = live[table_index];

endmodule
