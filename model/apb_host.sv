// ----------------------------------------------------------------------------
// apb_host.sv             APB transfers posted by the C++ testbench
// ----------------------------------------------------------------------------

// An exported task may hold no timing control under Verilator, so the bench
// posts one transfer through apb_post, clocks the model, and polls apb_poll
// until this driver has completed it.

module apb_host (
  input  logic        clk125,
  input  logic        rst_n,

  output logic        psel,
  output logic        penable,
  output logic        pwrite,
  output logic [11:0] paddr,
  output logic [31:0] pwdata,
  input  logic [31:0] prdata,
  input  logic        pready,
  input  logic        pslverr
);

  export "DPI-C" function apb_post;
  export "DPI-C" function apb_poll;

  typedef enum logic [1:0] {
    APB_IDLE,
    APB_SETUP,
    APB_ACCESS
  } apb_state_e;

  apb_state_e  state;

  int          posted;
  logic        post_write;
  logic [11:0] post_address;
  logic [31:0] post_data;

  int          served;
  logic [31:0] read_data;
  logic        read_error;

  function automatic void apb_post(input bit write, input int unsigned address,
                                   input int unsigned data);
    post_write   = write;
    post_address = address[11:0];
    post_data    = data;
    posted++;
  endfunction

  // 1 once the last posted transfer has completed
  function automatic bit apb_poll(output int unsigned data, output bit error);
    data  = read_data;
    error = read_error;
    return served == posted;
  endfunction

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      state   <= APB_IDLE;
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
      paddr   <= '0;
      pwdata  <= '0;
      served  <= posted;
    end else begin
      unique case (state)
        APB_IDLE:
          if (served != posted) begin
            state   <= APB_SETUP;
            psel    <= 1'b1;
            pwrite  <= post_write;
            paddr   <= post_address;
            pwdata  <= post_data;
          end
        APB_SETUP: begin
          state   <= APB_ACCESS;
          penable <= 1'b1;
        end
        APB_ACCESS:
          if (pready) begin
            state      <= APB_IDLE;
            psel       <= 1'b0;
            penable    <= 1'b0;
            read_data  <= prdata;
            read_error <= pslverr;
            served     <= posted;
          end
        default:
          state <= APB_IDLE;
      endcase
    end
  end

endmodule
