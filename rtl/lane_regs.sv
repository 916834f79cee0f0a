// ----------------------------------------------------------------------------
// lane_regs.sv            APB register block on CLK125
// ----------------------------------------------------------------------------

module lane_regs (
  input  logic        clk125,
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

  // control
  output logic        enable,
  output logic        prbs_select,
  output logic        train_start,
  output logic        commit,
  output logic        train_done,
  output logic        abort,
  output logic [31:0] window_words,
  output logic [31:0] step_timeout,
  output logic [31:0] watchdog_words,

  // status
  input  logic [10:0] status,
  input  logic [31:0] words,
  input  logic [31:0] prbs_errors,
  output logic        prbs_errors_clear,

  // tables
  output logic        table_write,
  output logic [5:0]  table_index,
  output logic [6:0]  table_code,
  input  logic [6:0]  shadow_code,
  input  logic [6:0]  live_code
);

  // offsets
  localparam logic [11:0] ADDR_CTRL         = 12'h000;
  localparam logic [11:0] ADDR_STATUS       = 12'h004;
  localparam logic [11:0] ADDR_WINDOW       = 12'h008;
  localparam logic [11:0] ADDR_STEP_TIMEOUT = 12'h00c;
  localparam logic [11:0] ADDR_WATCHDOG     = 12'h010;
  localparam logic [11:0] ADDR_WORDS        = 12'h014;
  localparam logic [11:0] ADDR_PRBS_ERRORS  = 12'h018;
  localparam logic [3:0]  PAGE_TABLE        = 4'h1;
  localparam logic [3:0]  PAGE_LIVE         = 4'h2;

  // defaults
  localparam logic [31:0] WINDOW_RESET       = 32'd256;
  localparam logic [31:0] STEP_TIMEOUT_RESET = 32'd4096;
  localparam logic [31:0] WATCHDOG_RESET     = 32'd125000;

  logic        setup_phase;
  logic        write_access;
  logic        ctrl_write;
  logic        window_write;
  logic        step_timeout_write;
  logic        watchdog_write;
  logic        aligned;
  logic        table_hit;
  logic        live_hit;
  logic        mapped;
  logic [31:0] read_data;

  // write targets, decoded in the setup phase
  logic        mapped_held;
  logic        ctrl_held;
  logic        window_held;
  logic        step_timeout_held;
  logic        watchdog_held;
  logic        errors_held;
  logic        table_held;

  // ==========================================================================
  // Decode
  // ==========================================================================

  always_comb setup_phase  = psel & ~penable;

  always_comb aligned   = (paddr[1:0] == 2'b00);
  always_comb table_hit = aligned & (paddr[11:8] == PAGE_TABLE);
  always_comb live_hit  = aligned & (paddr[11:8] == PAGE_LIVE);

  always_comb begin
    unique case (paddr)
      ADDR_CTRL, ADDR_STATUS, ADDR_WINDOW, ADDR_STEP_TIMEOUT,
      ADDR_WATCHDOG, ADDR_WORDS, ADDR_PRBS_ERRORS: mapped = 1'b1;
      default:                                     mapped = table_hit | live_hit;
    endcase
  end

  // ==========================================================================
  // Writes
  // ==========================================================================

  // APB holds PADDR from the setup phase through the access phase, so the
  // write targets are decoded a cycle early and registered. This keeps the
  // address decode off the paths from a CTRL write to the table load and
  // the sequencer.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      mapped_held       <= 1'b0;
      ctrl_held         <= 1'b0;
      window_held       <= 1'b0;
      step_timeout_held <= 1'b0;
      watchdog_held     <= 1'b0;
      errors_held       <= 1'b0;
      table_held        <= 1'b0;
    end else if (setup_phase) begin
      mapped_held       <= mapped;
      ctrl_held         <= (paddr == ADDR_CTRL);
      window_held       <= (paddr == ADDR_WINDOW);
      step_timeout_held <= (paddr == ADDR_STEP_TIMEOUT);
      watchdog_held     <= (paddr == ADDR_WATCHDOG);
      errors_held       <= (paddr == ADDR_PRBS_ERRORS);
      table_held        <= table_hit;
    end
  end

  always_comb write_access      = psel & penable & pwrite & mapped_held;
  always_comb ctrl_write        = write_access & ctrl_held;
  always_comb table_write       = write_access & table_held;
  always_comb table_index       = paddr[7:2];
  always_comb table_code        = pwdata[6:0];
  always_comb prbs_errors_clear = write_access & errors_held;

  // limit writes
  always_comb window_write       = write_access & window_held;
  always_comb step_timeout_write = write_access & step_timeout_held;
  always_comb watchdog_write     = write_access & watchdog_held;

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      prbs_select    <= 1'b0;
      window_words   <= WINDOW_RESET;
      step_timeout   <= STEP_TIMEOUT_RESET;
      watchdog_words <= WATCHDOG_RESET;
    end else begin
      if (ctrl_write) begin
        enable      <= pwdata[0];
        prbs_select <= pwdata[1];
      end
      if (window_write)
        window_words <= pwdata;
      if (step_timeout_write)
        step_timeout <= pwdata;
      if (watchdog_write)
        watchdog_words <= pwdata;
    end
  end

  // CTRL pulses act on the access edge itself, so a read that follows
  // already sees their effect in STATUS and LIVE
  always_comb train_start = ctrl_write & pwdata[2];
  always_comb commit      = ctrl_write & pwdata[3];
  always_comb train_done  = ctrl_write & pwdata[4];
  always_comb abort       = ctrl_write & pwdata[5];

  // ==========================================================================
  // Reads
  // ==========================================================================

  always_comb begin
    read_data = '0;

    if (table_hit)
      read_data[6:0] = shadow_code;
    else if (live_hit)
      read_data[6:0] = live_code;
    else begin
      unique case (paddr)
        ADDR_CTRL:         read_data[1:0] = {prbs_select, enable};
        ADDR_STATUS:       read_data[10:0] = status;
        ADDR_WINDOW:       read_data      = window_words;
        ADDR_STEP_TIMEOUT: read_data      = step_timeout;
        ADDR_WATCHDOG:     read_data      = watchdog_words;
        ADDR_WORDS:        read_data      = words;
        ADDR_PRBS_ERRORS:  read_data      = prbs_errors;
        default:           read_data      = '0;
      endcase
    end
  end

  // Read data and the error flag are taken in the setup phase, so both come
  // from flops and hold steady through the access phase.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup_phase) begin
      prdata  <= pwrite ? '0 : read_data;
      pslverr <= ~mapped;
    end else if (psel & penable) begin
      pslverr <= 1'b0;
    end
  end

  assign pready = 1'b1;

endmodule
