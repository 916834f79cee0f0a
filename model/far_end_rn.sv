// ----------------------------------------------------------------------------
// far_end_rn.sv           Far-end compression, sampler and level report
// ----------------------------------------------------------------------------

module far_end_rn
  import lane_params::*;
#(
  parameter int WAVE_POINTS = 512
)(
  input  logic        clk125,
  input  logic        clk250,
  input  logic        restart,
  input  logic        inject_error,

  input  real         grid_origin_s,
  input  real         cursor_delay_s,
  output real         sample_offset_s [3],
  output int          sample_phases,

  input  logic        samples_valid,
  input  real         samples_launch_s,
  input  real         x_sample_v [24],
  input  logic        wave_valid,
  input  real         x_wave_v [WAVE_POINTS],

  output logic [31:0] rx_symbols,
  output logic        rx_valid
);

  export "DPI-C" function far_end_compress;
  export "DPI-C" function far_end_last_sample;
  export "DPI-C" function far_end_sampling_delay;
  export "DPI-C" function far_end_report_start;
  export "DPI-C" function far_end_report_close;
  export "DPI-C" function far_end_report_entry;
  export "DPI-C" function far_end_wave_open;
  export "DPI-C" function far_end_wave_close;

  localparam real TOP_EYE_FACTOR  = 8.444;
  localparam real SIDE_PHASE_UI   = 0.2;
  localparam int  PERIOD          = 127;
  localparam int  REPORT_MAX      = 1 << 16;
  localparam int  GUARD_WORDS     = 4;
  localparam int  FIFO_WORDS      = 8;
  localparam int  THRESHOLD_SPAN  = 256;
  localparam real MIN_CORRELATION = 0.5;

  real vdd_v;
  real ui_s;
  real v0_v;
  real compression;
  real k_per_v2;

  initial begin
    vdd_v       = positive("vdd_v");
    ui_s        = positive("ui_s");
    v0_v        = positive("v0_v");
    compression = value("compression");
    k_per_v2    = compression / (TOP_EYE_FACTOR * v0_v * v0_v);
  end

  // ==========================================================================
  // Compression
  // ==========================================================================

  function automatic real compress(real x_v);
    real over_v = (x_v + v0_v > 0.0) ? x_v + v0_v : 0.0;

    return x_v - k_per_v2 * over_v * over_v * over_v;
  endfunction

  function automatic real far_end_compress(input real x_v);
    return compress(x_v);
  endfunction

  // ==========================================================================
  // Sampler
  // ==========================================================================

  // The sampler sits on the uniform symbol grid at the main cursor, and the
  // report adds 0.2 UI either side while it is open.
  always_comb begin
    sample_offset_s[0] = grid_origin_s + cursor_delay_s;
    sample_offset_s[1] = sample_offset_s[0] - SIDE_PHASE_UI * ui_s;
    sample_offset_s[2] = sample_offset_s[0] + SIDE_PHASE_UI * ui_s;
  end

  function automatic real far_end_sampling_delay();
    return sample_offset_s[0];
  endfunction

  // PRBS7Q symbols from the seed and their levels -3, -1, 1, 3
  logic [1:0] prbs_symbol [PERIOD];
  real        prbs_level  [PERIOD];

  initial begin
    automatic logic [6:0] state = 7'h7f;
    logic [1:0] bits;

    for (int symbol = 0; symbol < PERIOD; symbol++) begin
      for (int index = 0; index < 2; index++) begin
        bits[index] = state[6] ^ state[5];
        state       = {state[5:0], bits[index]};
      end
      prbs_symbol[symbol] = bits;
      prbs_level[symbol]  = 2.0 * level_index(bits) - 3.0;
    end
  end

  // Gray: symbols 00, 01, 11, 10 are levels 0..3
  function automatic int level_index(logic [1:0] symbol);
    return (symbol == 2'b00) ? 0 : (symbol == 2'b01) ? 1 : (symbol == 2'b11) ? 2 : 3;
  endfunction

  function automatic logic [1:0] symbol_of_level(int level);
    return (level == 0) ? 2'b00 : (level == 1) ? 2'b01 : (level == 2) ? 2'b11 : 2'b10;
  endfunction

  // ==========================================================================
  // Decisions, level report and wave rows
  // ==========================================================================

  // Thresholds follow the received signal alone: with equally likely levels
  // m +- d/2 and m +- 3d/2, the mean of |y - m| is d, so the slicers sit at
  // m and m +- d.
  real         mean_v;
  real         spread_v;
  int          decided;
  real         last_x_v;
  real         last_y_v;
  logic        error_pending;
  logic [31:0] word_symbols;
  int          word_fill;
  logic [31:0] fifo_word [FIFO_WORDS];
  int          fifo_written;
  int          fifo_read;

  int          report_requests;
  int          report_served;
  bit          report_open;
  real         report_from_s;
  int          report_count;
  int          report_first_index;
  int          restarts;
  real         report_y_v [3][REPORT_MAX];

  int          wave_file;
  real         wave_start_s;
  real         wave_end_s;
  int          wave_rows;

  always_comb sample_phases = report_open ? 3 : 1;

  /* verilator lint_off BLKSEQ */
  always @(posedge clk250) begin
    if (restart) begin
      decided       = 0;
      mean_v        = 0.0;
      spread_v      = 0.0;
      word_fill     = 0;
      report_count  = 0;
      report_served = report_requests;
      restarts++;
      fifo_written <= 0;
    end else begin
      if (inject_error)
        error_pending = 1'b1;

      // a new report drops what was gathered before it
      if (report_served != report_requests) begin
        report_served = report_requests;
        report_count  = 0;
      end

      if (samples_valid) begin
        for (int symbol = 0; symbol < 8; symbol++) begin
          automatic real y_v    = compress(x_sample_v[3 * symbol]);
          automatic real weight = 1.0 / ((decided < THRESHOLD_SPAN) ? decided + 1 : THRESHOLD_SPAN);
          automatic int  level;

          // slicer
          level = int'(y_v > mean_v - spread_v) + int'(y_v > mean_v) + int'(y_v > mean_v + spread_v);
          if (error_pending) begin
            level         = (level < 3) ? level + 1 : 2;
            error_pending = 1'b0;
          end
          mean_v   += weight * (y_v - mean_v);
          spread_v += weight * (((y_v > mean_v) ? y_v - mean_v : mean_v - y_v) - spread_v);
          decided++;
          last_x_v = x_sample_v[3 * symbol];
          last_y_v = y_v;

          // word to the checker, symbol n in [2n+1:2n]
          word_symbols[2 * word_fill +: 2] = symbol_of_level(level);
          word_fill++;
          if (word_fill == 16) begin
            if (fifo_written - fifo_read >= FIFO_WORDS)
              $fatal(1, "lane_model: far-end word queue overflow");
            fifo_word[fifo_written % FIFO_WORDS] <= word_symbols;
            fifo_written <= fifo_written + 1;
            word_fill = 0;
          end

          // report
          if (report_open && samples_launch_s >= report_from_s && report_count < REPORT_MAX) begin
            if (report_count == 0)
              report_first_index = decided - 1;
            report_y_v[0][report_count] = y_v;
            report_y_v[1][report_count] = compress(x_sample_v[3 * symbol + 1]);
            report_y_v[2][report_count] = compress(x_sample_v[3 * symbol + 2]);
            report_count++;
          end
        end
      end

      // waveform rows on the 64-point grid, with CLK250 high for the first
      // half of each launch cycle
      if (wave_valid && wave_file != 0) begin
        automatic real point_s = 8.0 * ui_s / WAVE_POINTS;

        for (int point = 0; point < WAVE_POINTS; point++) begin
          automatic real time_s = samples_launch_s + point * point_s;

          if (time_s >= wave_start_s - point_s / 2.0 && time_s < wave_end_s - point_s / 2.0) begin
            $fwrite(wave_file, "%.10e %.9e %.9e %.3f\n", wave_rows * point_s,
                    x_wave_v[point], compress(x_wave_v[point]),
                    (point < WAVE_POINTS / 2) ? vdd_v : 0.0);
            wave_rows++;
          end
        end
      end
    end
  end
  /* verilator lint_on BLKSEQ */

  // one received word a CLK125 cycle
  always_ff @(posedge clk125) begin
    if (restart) begin
      fifo_read <= 0;
      rx_valid  <= 1'b0;
    end else if (fifo_read != fifo_written) begin
      rx_symbols <= fifo_word[fifo_read % FIFO_WORDS];
      rx_valid   <= 1'b1;
      fifo_read  <= fifo_read + 1;
    end else begin
      rx_valid   <= 1'b0;
    end
  end

  function automatic void far_end_last_sample(output real x_v, output real y_v);
    x_v = last_x_v;
    y_v = last_y_v;
  endfunction

  // ==========================================================================
  // Level report over the management interface
  // ==========================================================================

  // Symbols launched within the guard after the start are left out, so that
  // no symbol of the previous table reaches the report. Reading the report
  // ends it, and the sampler drops the side phases until the next start.
  function automatic void far_end_report_start();
    report_requests++;
    report_open   = 1'b1;
    report_from_s = $realtime + GUARD_WORDS * 16.0 * ui_s;
  endfunction

  real level_sum_v [3][64];
  int  level_count [64];
  int  aligned_restarts = -1;
  int  alignment;

  // normalised correlation of the report with the PRBS7Q levels at a shift
  function automatic real correlation(int count, int shift);
    real mean_y      = 0.0;
    real mean_level  = 0.0;
    real sum         = 0.0;
    real power_y     = 0.0;
    real power_level = 0.0;

    for (int index = 0; index < count; index++) begin
      mean_y     += report_y_v[0][index] / count;
      mean_level += prbs_level[(index + shift) % PERIOD] / count;
    end
    for (int index = 0; index < count; index++) begin
      real y_v   = report_y_v[0][index] - mean_y;
      real level = prbs_level[(index + shift) % PERIOD] - mean_level;

      sum         += y_v * level;
      power_y     += y_v * y_v;
      power_level += level * level;
    end
    return (power_y > 0.0) ? sum / $sqrt(power_y * power_level) : 0.0;
  endfunction

  // The report is aligned once by correlation with the PRBS7Q levels. Later
  // reports keep that alignment while it still correlates, and search again
  // only after a restart or when the PRBS has been restarted.
  function automatic int far_end_report_close();
    int  count = (report_served == report_requests) ? report_count : 0;
    int  shift = 0;
    real best  = -2.0;

    for (int address = 0; address < 64; address++) begin
      level_count[address] = 0;
      for (int phase = 0; phase < 3; phase++)
        level_sum_v[phase][address] = 0.0;
    end
    report_open = 1'b0;
    if (report_requests == 0)
      return 1;
    if (count < 2 * PERIOD)
      return 2;

    // alignment
    if (aligned_restarts == restarts) begin
      shift = (alignment + report_first_index) % PERIOD;
      best  = correlation(count, shift);
    end
    if (best < MIN_CORRELATION) begin
      for (int candidate = 0; candidate < PERIOD; candidate++) begin
        real score = correlation(count, candidate);

        if (score > best) begin
          best  = score;
          shift = candidate;
        end
      end
    end
    if (best < MIN_CORRELATION)
      return 3;
    alignment        = (shift + PERIOD - report_first_index % PERIOD) % PERIOD;
    aligned_restarts = restarts;

    // mean per address {pre, main, post} of the sent symbols
    for (int index = 1; index + 1 < count; index++) begin
      int symbol  = (index + shift) % PERIOD;
      int address = int'({prbs_symbol[(symbol + 1) % PERIOD], prbs_symbol[symbol],
                          prbs_symbol[(symbol + PERIOD - 1) % PERIOD]});

      level_count[address]++;
      for (int phase = 0; phase < 3; phase++)
        level_sum_v[phase][address] += report_y_v[phase][index];
    end
    for (int address = 0; address < 64; address++)
      if (level_count[address] == 0)
        return 4;
    return 0;
  endfunction

  function automatic void far_end_report_entry(input int address, output real level_v,
                                               output real early_v, output real late_v,
                                               output int count);
    count   = level_count[address];
    level_v = level_sum_v[0][address] / count;
    early_v = level_sum_v[1][address] / count;
    late_v  = level_sum_v[2][address] / count;
  endfunction

  // ==========================================================================
  // Waveform table
  // ==========================================================================

  function automatic int far_end_wave_open(input string path, input real start_s, input real end_s);
    wave_file = $fopen(path, "w");
    if (wave_file == 0)
      return 1;
    $fwrite(wave_file, "time v(fe_x) v(fe_y) v(clk250)\n");
    wave_start_s = start_s;
    wave_end_s   = end_s;
    wave_rows    = 0;
    return 0;
  endfunction

  function automatic int far_end_wave_close();
    if (wave_file != 0)
      $fclose(wave_file);
    wave_file = 0;
    return wave_rows;
  endfunction

endmodule
