// ----------------------------------------------------------------------------
// leg_rn.sv               SST legs of both pads, open-circuit levels
// ----------------------------------------------------------------------------

module leg_rn
  import lane_params::*;
#(
  parameter int MAX_EVENTS = 8 * 2 * SEGMENTS
)(
  input  logic                clk250,
  input  logic                restart,

  input  logic                word_valid,
  input  real                 launch_s,
  input  logic [SEGMENTS-1:0] symbol_segments [8],
  input  real                 symbol_start_s  [8],

  output logic                events_valid,
  output real                 events_launch_s,
  output int                  event_count,
  output real                 event_time_s [MAX_EVENTS],
  output real                 event_step_v [MAX_EVENTS],
  output int                  event_shape  [MAX_EVENTS],
  output real                 rest_level_v
);

  export "DPI-C" function leg_code_levels;

  localparam logic [SEGMENTS-1:0] MID_SEGMENTS = 8'h3f;

  real vdd_v;
  real up_siemens       [WEIGHTS];
  real down_siemens     [WEIGHTS];
  real delay_rise_s     [WEIGHTS];
  real delay_fall_s     [WEIGHTS];
  int  shape_of_weight  [WEIGHTS];

  logic [SEGMENTS-1:0] txp_legs;
  logic [SEGMENTS-1:0] txn_legs;
  real                 level_v;

  initial begin
    vdd_v = positive("vdd_v");
    for (int weight = 0; weight < WEIGHTS; weight++) begin
      up_siemens[weight]      = 1.0 / positive(weight_name("leg_up_ohm", weight));
      down_siemens[weight]    = 1.0 / positive(weight_name("leg_down_ohm", weight));
      delay_rise_s[weight]    = value(weight_name("leg_delay_rise_s", weight));
      delay_fall_s[weight]    = value(weight_name("leg_delay_fall_s", weight));
      shape_of_weight[weight] = edge_shape(weight);
    end
  end

  // ==========================================================================
  // SST divider
  // ==========================================================================

  // Legs at 1 pull the pad up and legs at 0 pull it down, so the open-circuit
  // level is VDD * sum(G_up at 1) / (sum(G_up at 1) + sum(G_down at 0)).
  function automatic real pad_level_v(logic [SEGMENTS-1:0] leg_bits);
    real up   = 0.0;
    real down = 0.0;

    for (int segment = 0; segment < SEGMENTS; segment++) begin
      if (leg_bits[segment])
        up += up_siemens[segment_weight(segment)];
      else
        down += down_siemens[segment_weight(segment)];
    end
    return vdd_v * up / (up + down);
  endfunction

  function automatic logic [SEGMENTS-1:0] code_segments(int code);
    logic [SEGMENTS-1:0] segments = 8'(code & 31);

    for (int t = 0; t < 3; t++)
      segments[5 + t] = ((code >> 5) & 3) >= t + 1;
    return segments;
  endfunction

  function automatic void leg_code_levels(input int code, output real txp_v, output real txn_v);
    txp_v = pad_level_v(code_segments(code));
    txn_v = pad_level_v(~code_segments(code));
  endfunction

  always_comb rest_level_v = pad_level_v(MID_SEGMENTS) - pad_level_v(~MID_SEGMENTS);

  // ==========================================================================
  // Leg switching
  // ==========================================================================

  // Each changed segment switches one TXP leg and the complementary TXN leg,
  // each at its own rise or fall delay. The switchings of one symbol are
  // applied in time order, and each gives a step of the differential level
  // with the edge of its weight. Steps at one time with one edge are merged.
  always_ff @(posedge clk250) begin
    real                 switch_time_s [2 * SEGMENTS];
    int                  switch_leg    [2 * SEGMENTS];
    int                  switch_count;
    real                 times         [MAX_EVENTS];
    real                 steps         [MAX_EVENTS];
    int                  shapes        [MAX_EVENTS];
    int                  count;
    logic [SEGMENTS-1:0] txp;
    logic [SEGMENTS-1:0] txn;
    real                 level;

    txp   = txp_legs;
    txn   = txn_legs;
    level = level_v;
    count = 0;

    if (restart) begin
      txp   = MID_SEGMENTS;
      txn   = ~MID_SEGMENTS;
      level = rest_level_v;
    end else if (word_valid) begin
      for (int symbol = 0; symbol < 8; symbol++) begin
        automatic logic [SEGMENTS-1:0] target = symbol_segments[symbol];

        // legs that change, TXN as leg index SEGMENTS + segment
        switch_count = 0;
        for (int segment = 0; segment < SEGMENTS; segment++) begin
          if (target[segment] != txp[segment]) begin
            switch_time_s[switch_count] = symbol_start_s[symbol] + (target[segment]
                ? delay_rise_s[segment_weight(segment)] : delay_fall_s[segment_weight(segment)]);
            switch_leg[switch_count] = segment;
            switch_count++;
            switch_time_s[switch_count] = symbol_start_s[symbol] + (target[segment]
                ? delay_fall_s[segment_weight(segment)] : delay_rise_s[segment_weight(segment)]);
            switch_leg[switch_count] = SEGMENTS + segment;
            switch_count++;
          end
        end

        // time order
        for (int index = 1; index < switch_count; index++) begin
          for (int other = index; other > 0 && switch_time_s[other] < switch_time_s[other - 1]; other--) begin
            automatic real held_time_s = switch_time_s[other];
            automatic int  held_leg    = switch_leg[other];

            switch_time_s[other]     = switch_time_s[other - 1];
            switch_leg[other]        = switch_leg[other - 1];
            switch_time_s[other - 1] = held_time_s;
            switch_leg[other - 1]    = held_leg;
          end
        end

        // level steps
        for (int index = 0; index < switch_count; index++) begin
          automatic int  segment = switch_leg[index] % SEGMENTS;
          automatic int  shape   = shape_of_weight[segment_weight(segment)];
          automatic real next_level;

          if (switch_leg[index] < SEGMENTS)
            txp[segment] = target[segment];
          else
            txn[segment] = !target[segment];
          next_level = pad_level_v(txp) - pad_level_v(txn);

          if (count > 0 && times[count - 1] == switch_time_s[index] && shapes[count - 1] == shape) begin
            steps[count - 1] += next_level - level;
          end else begin
            times[count]  = switch_time_s[index];
            steps[count]  = next_level - level;
            shapes[count] = shape;
            count++;
          end
          level = next_level;
        end
      end
    end

    for (int index = 0; index < count; index++) begin
      event_time_s[index] <= times[index];
      event_step_v[index] <= steps[index];
      event_shape[index]  <= shapes[index];
    end
    txp_legs        <= txp;
    txn_legs        <= txn;
    level_v         <= level;
    event_count     <= count;
    events_valid    <= word_valid && !restart;
    events_launch_s <= launch_s;
  end

endmodule
