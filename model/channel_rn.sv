// ----------------------------------------------------------------------------
// channel_rn.sv           Pads, channel and termination by step response
// ----------------------------------------------------------------------------

// The far-end differential voltage is the settled level plus the step
// response to every change of the open-circuit level,
//
//   x(t) = x_rest + sum_i dv_i * s_e(t - t_i)
//
// where s_e is the step response averaged over a linear ramp of the leg's
// edge (20-80 % edge / 0.6) centred on the 50 % point t_i. Changes older than
// the step table have settled and are folded into x_rest.

module channel_rn
  import lane_params::*;
#(
  parameter int MAX_EVENTS  = 8 * 2 * SEGMENTS,
  parameter int WAVE_POINTS = 512
)(
  input  logic clk250,
  input  logic restart,

  input  logic events_valid,
  input  real  events_launch_s,
  input  int   event_count,
  input  real  event_time_s [MAX_EVENTS],
  input  real  event_step_v [MAX_EVENTS],
  input  int   event_shape  [MAX_EVENTS],
  input  real  rest_level_v,

  // sampling instants from the launch edge, centre then 0.2 UI early and late
  input  real  sample_offset_s [3],
  input  int   sample_phases,
  input  logic wave_on,

  output logic samples_valid,
  output real  samples_launch_s,
  output real  x_sample_v [24],
  output logic wave_valid,
  output real  x_wave_v [WAVE_POINTS],
  output real  cursor_delay_s
);

  localparam int  TABLE_POINTS  = 1 << 17;
  localparam int  RING          = 1 << 14;
  localparam int  PENDING       = 16;
  localparam int  RAMP_POINTS   = 32;
  localparam real RAMP_PER_EDGE = 1.0 / 0.6;

  real ui_s;
  real step_dt_s;
  real table_v [WEIGHTS * TABLE_POINTS];
  int  table_length;
  int  table_lead;
  real final_v;
  real settled_span_s;
  real event_lead_s;

  real ring_time_s [RING];
  real ring_step_v [RING];
  int  ring_shape  [RING];
  int  ring_oldest;
  int  ring_next;
  real rest_v;

  real pending_launch_s [PENDING];
  int  pending_oldest;
  int  pending_next;
  real last_launch_s;

  // ==========================================================================
  // Step response and edge shapes
  // ==========================================================================

  real step_v [$];

  function automatic real step_at(real age_s);
    real position = age_s / step_dt_s;
    int  index;

    if (position <= 0.0)
      return 0.0;
    if (position >= step_v.size() - 1)
      return step_v[step_v.size() - 1];
    index = $rtoi(position);
    return step_v[index] + (position - index) * (step_v[index + 1] - step_v[index]);
  endfunction

  task automatic read_step(string path);
    string line;
    string token;
    int    file = $fopen(path, "r");
    int    number = 0;
    real   sample;

    while ($fgets(line, file) != 0) begin
      number++;
      if ($sscanf(line, "%s", token) != 1 || token[0] == "#")
        continue;
      if (!is_number(token) || $sscanf(token, "%g", sample) != 1)
        $fatal(1, "lane_model: %s:%0d: '%s' is not a number", path, number, token);
      step_v.push_back(sample);
    end
    $fclose(file);
    if (step_v.size() < 16)
      $fatal(1, "lane_model: step file %s holds %0d values, too few", path, step_v.size());
  endtask

  function automatic real ramp_average(real age_s, real ramp_s);
    real sum = 0.0;

    if (ramp_s <= 0.0)
      return step_at(age_s);
    for (int point = 0; point < RAMP_POINTS; point++)
      sum += step_at(age_s - ramp_s / 2.0 + (point + 0.5) * ramp_s / RAMP_POINTS);
    return sum / RAMP_POINTS;
  endfunction

  function automatic real shape_at(int shape, real age_s);
    real position = age_s / step_dt_s + table_lead;
    real fraction;
    int  index;

    if (position <= 0.0)
      return 0.0;
    if (position >= table_length - 1)
      return final_v;
    index    = $rtoi(position);
    fraction = position - index;
    index   += shape * TABLE_POINTS;
    return table_v[index] + fraction * (table_v[index + 1] - table_v[index]);
  endfunction

  initial begin
    real ramp_s [WEIGHTS];
    automatic real ramp_max_s  = 0.0;
    automatic real delay_sum_s = 0.0;
    real slot_min_s;
    real delay_min_s;
    int  thermometer_shape;
    automatic real peak_v      = -1.0;
    automatic real peak_s      = 0.0;

    ui_s      = positive("ui_s");
    step_dt_s = positive("step_dt_s");
    read_step(data_path("step_file"));
    final_v = step_v[step_v.size() - 1];

    for (int weight = 0; weight < WEIGHTS; weight++) begin
      ramp_s[weight] = value(weight_name("leg_edge_s", weight)) * RAMP_PER_EDGE;
      if (ramp_s[weight] < 0.0)
        $fatal(1, "lane_model: %s is negative", weight_name("leg_edge_s", weight));
      if (ramp_s[weight] > ramp_max_s)
        ramp_max_s = ramp_s[weight];
    end

    // tables start half the longest ramp before the 50 % point
    table_lead   = $rtoi(ramp_max_s / 2.0 / step_dt_s) + 2;
    table_length = step_v.size() + 2 * table_lead;
    if (table_length > TABLE_POINTS)
      $fatal(1, "lane_model: step table of %0d points exceeds %0d", table_length, TABLE_POINTS);
    settled_span_s = (step_v.size() - 1) * step_dt_s + ramp_max_s / 2.0;

    for (int weight = 0; weight < WEIGHTS; weight++) begin
      if (edge_shape(weight) != weight)
        continue;
      for (int index = 0; index < table_length; index++)
        table_v[weight * TABLE_POINTS + index] = ramp_average((index - table_lead) * step_dt_s, ramp_s[weight]);
    end

    // Main cursor: peak of the one-UI pulse of the 32-unit legs, plus the
    // unit-weighted mean leg delay.
    thermometer_shape = edge_shape(WEIGHTS - 1);
    for (int index = 0; index < table_length; index++) begin
      automatic real age_s   = (index - table_lead) * step_dt_s;
      automatic real pulse_v = shape_at(thermometer_shape, age_s) - shape_at(thermometer_shape, age_s - ui_s);

      if (pulse_v > peak_v) begin
        peak_v = pulse_v;
        peak_s = age_s;
      end
    end
    for (int segment = 0; segment < SEGMENTS; segment++) begin
      delay_sum_s += segment_units(segment) * 0.5
                     * (value(weight_name("leg_delay_rise_s", segment_weight(segment)))
                        + value(weight_name("leg_delay_fall_s", segment_weight(segment))));
    end
    cursor_delay_s = peak_s + delay_sum_s / 127.0;

    // earliest effect of a word on x, from its launch edge
    slot_min_s  = value("slot_start_s_0");
    delay_min_s = value("leg_delay_rise_s_1");
    for (int slot = 1; slot < SLOTS; slot++)
      if (value($sformatf("slot_start_s_%0d", slot)) < slot_min_s)
        slot_min_s = value($sformatf("slot_start_s_%0d", slot));
    for (int weight = 0; weight < WEIGHTS; weight++) begin
      if (value(weight_name("leg_delay_rise_s", weight)) < delay_min_s)
        delay_min_s = value(weight_name("leg_delay_rise_s", weight));
      if (value(weight_name("leg_delay_fall_s", weight)) < delay_min_s)
        delay_min_s = value(weight_name("leg_delay_fall_s", weight));
    end
    event_lead_s = slot_min_s + delay_min_s - ramp_max_s / 2.0 - 2.0 * step_dt_s;
  end

  // ==========================================================================
  // Far-end voltage
  // ==========================================================================

  function automatic real x_at(real time_s);
    real x_v = rest_v;

    for (int index = ring_oldest; index != ring_next; index++)
      x_v += ring_step_v[index & (RING - 1)]
             * shape_at(ring_shape[index & (RING - 1)], time_s - ring_time_s[index & (RING - 1)]);
    return x_v;
  endfunction

  function automatic real request_span_s();
    real span_s = wave_on ? 8.0 * ui_s : 0.0;

    for (int phase = 0; phase < 3; phase++)
      if (sample_offset_s[phase] + 7.0 * ui_s > span_s)
        span_s = sample_offset_s[phase] + 7.0 * ui_s;
    return span_s;
  endfunction

  function automatic real request_start_s();
    real start_s = 0.0;

    for (int phase = 0; phase < 3; phase++)
      if (sample_offset_s[phase] < start_s)
        start_s = sample_offset_s[phase];
    return start_s;
  endfunction

  // ==========================================================================
  // Events in, samples out
  // ==========================================================================

  // A word is sampled once no later word can reach its sampling instants:
  // the next launch is 8 UI after the last one, and its earliest change
  // comes event_lead_s after that. The ring and queue are model state,
  // updated with blocking assignments because each step reads the last.
  /* verilator lint_off BLKSEQ */
  always @(posedge clk250) begin
    real safe_s;
    real horizon_s;

    samples_valid <= 1'b0;
    wave_valid    <= 1'b0;

    if (restart) begin
      ring_oldest    = 0;
      ring_next      = 0;
      rest_v         = rest_level_v * final_v;
      pending_oldest = 0;
      pending_next   = 0;
      last_launch_s  = 0.0;
    end else begin
      // append
      if (events_valid) begin
        if (ring_next - ring_oldest + event_count > RING)
          $fatal(1, "lane_model: channel event ring overflow");
        if (pending_next - pending_oldest >= PENDING)
          $fatal(1, "lane_model: channel sampling queue overflow");
        for (int index = 0; index < event_count; index++) begin
          ring_time_s[ring_next & (RING - 1)] = event_time_s[index];
          ring_step_v[ring_next & (RING - 1)] = event_step_v[index];
          ring_shape[ring_next & (RING - 1)]  = event_shape[index];
          ring_next++;
        end
        pending_launch_s[pending_next % PENDING] = events_launch_s;
        pending_next++;
        last_launch_s = events_launch_s;
      end

      // sample the oldest waiting word
      safe_s = last_launch_s + 8.0 * ui_s + event_lead_s;
      if (pending_oldest != pending_next
          && pending_launch_s[pending_oldest % PENDING] + request_span_s() < safe_s) begin
        automatic real launch_s = pending_launch_s[pending_oldest % PENDING];

        for (int symbol = 0; symbol < 8; symbol++)
          for (int phase = 0; phase < 3; phase++)
            x_sample_v[3 * symbol + phase] <= (phase < sample_phases)
                ? x_at(launch_s + sample_offset_s[phase] + symbol * ui_s) : 0.0;
        if (wave_on)
          for (int point = 0; point < WAVE_POINTS; point++)
            x_wave_v[point] <= x_at(launch_s + point * ui_s * 8.0 / WAVE_POINTS);
        samples_valid    <= 1'b1;
        wave_valid       <= wave_on;
        samples_launch_s <= launch_s;
        pending_oldest++;
      end

      // fold settled changes
      horizon_s = (pending_oldest != pending_next ? pending_launch_s[pending_oldest % PENDING] : safe_s)
                  + request_start_s() - settled_span_s - ui_s;
      while (ring_oldest != ring_next && ring_time_s[ring_oldest & (RING - 1)] < horizon_s) begin
        rest_v += ring_step_v[ring_oldest & (RING - 1)] * final_v;
        ring_oldest++;
      end
    end
  end
  /* verilator lint_on BLKSEQ */

endmodule
