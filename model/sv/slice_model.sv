// Real-number model of the slice
`timescale 1ps/1fs

`ifndef SLICE_TABLES
`define SLICE_TABLES "tables_tt.svh"
`endif

module slice_model (
  input  logic            tx_clk_i,
  input  logic [8:0][3:0] tx_nibble_i,
  input  logic [3:0]      tx_level_i,
  input  logic [3:0]      clk_level_i,
  input  logic            tx_idle_i,
  input  logic [8:0][4:0] trim_i,
  input  logic            track_hold_i,
  input  logic [4:0]      pi_code_i,
  output logic [8:0]      cmp_o,
  output logic            rx_clk_o,
  output logic [7:0][7:0] rx_byte_o,

  input  real             distance_um,
  input  real             offset_mv [9],
  input  logic [1:0]      stuck [8],
  input  logic            face_down,
  input  logic            clock_absent,
  input  logic [2:0]      divider_state,
  input  real             blanking_ps
);

  `include `SLICE_TABLES

  localparam int COILS = 9;
  localparam int CLOCK = 8;
  localparam int CLOCK_POSITION = 4;
  localparam int GROUP_B_CODES = 14;

  // 2 ps rms on every comparator edge, as the error-rate budget assumes
  localparam real EDGE_JITTER_PS = 2.0;
  localparam real DEMUX_CLOCK_TO_Q_PS = 25.0;
  localparam real NOISE_REACH = 8.0;

  // Coil position of each comparator and back
  function automatic int position_of(input int index);
    if (index == CLOCK) return CLOCK_POSITION;
    return (index < CLOCK_POSITION) ? index : index + 1;
  endfunction

  function automatic int index_at(input int position);
    if (position == CLOCK_POSITION) return CLOCK;
    return (position < CLOCK_POSITION) ? position : position - 1;
  endfunction

  function automatic int group_of(input int position);
    return position % 2;
  endfunction

  // Comparator state
  logic state_q [COILS];
  logic out_q [COILS];
  real  blanked_until_ps [COILS];
  real  last_change_ps [COILS];
  logic sent_q [COILS];
  int   seed = 1;

  initial begin
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    for (int index = 0; index < COILS; index++) begin
      state_q[index] = gaussian() > 0.0;
      out_q[index] = state_q[index];
      blanked_until_ps[index] = 0.0;
      last_change_ps[index] = -1.0e9;
      sent_q[index] = 1'b0;
    end
    $display("slice_model: tables of corner %s, hysteresis %0.2f mV, trim step %0.3f mV, eye centre at code %0d",
             TABLE_CORNER, HYSTERESIS_MV, TRIM_STEP_MV, CENTRE_CODE);
  end

  for (genvar index = 0; index < COILS; index++) begin : g_output
    assign cmp_o[index] = out_q[index];
    always @(cmp_o[index]) last_change_ps[index] = $realtime;
  end

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real trip_centre_mv(input int index);
    real shift_mv;
    shift_mv = (int'(trim_i[index]) - 16) * TRIM_STEP_MV;
    if (shift_mv < TRIM_LOW_MV) shift_mv = TRIM_LOW_MV;
    if (shift_mv > TRIM_HIGH_MV) shift_mv = TRIM_HIGH_MV;
    return offset_mv[index] + shift_mv;
  endfunction

  // A bench value above zero replaces the table's blanking, for the planted fault
  function automatic real blanking();
    return (blanking_ps > 0.0) ? blanking_ps : BLANKING_PS;
  endfunction

  // Delay against overdrive, linear between rows and held beyond them
  function automatic real comparator_delay(input real overdrive_mv, input logic rising);
    real share;
    if (overdrive_mv <= delay_overdrive_mv(0))
      return rising ? delay_rise_ps(0) : delay_fall_ps(0);
    for (int row = 1; row < DELAY_ROWS; row++) begin
      if (overdrive_mv <= delay_overdrive_mv(row)) begin
        share = (overdrive_mv - delay_overdrive_mv(row - 1)) / (delay_overdrive_mv(row) - delay_overdrive_mv(row - 1));
        return rising ? delay_rise_ps(row - 1) + share * (delay_rise_ps(row) - delay_rise_ps(row - 1))
                      : delay_fall_ps(row - 1) + share * (delay_fall_ps(row) - delay_fall_ps(row - 1));
      end
    end
    return rising ? delay_rise_ps(DELAY_ROWS - 1) : delay_fall_ps(DELAY_ROWS - 1);
  endfunction

  // Compare one input against the trip points, at_ps after now, with the offset, trim and noise.
  // A lobe trips when it exceeds the sensitivity at its width plus the trip centre, the rest level when
  // it passes the static trip points.
  task automatic decide(input int index, input real input_mv, input real up_mv, input real down_mv,
                        input real at_ps);
    real margin_mv, overdrive_mv, delay_ps;
    logic next;
    if ($realtime + at_ps < blanked_until_ps[index]) return;
    margin_mv = input_mv - trip_centre_mv(index);

    // Draw noise only near a trip point, to keep the idle comparators cheap
    if (state_q[index] ? margin_mv > down_mv + NOISE_REACH * NOISE_MV : margin_mv < up_mv - NOISE_REACH * NOISE_MV)
      return;
    margin_mv -= NOISE_MV * gaussian();
    if (!state_q[index] && margin_mv > up_mv) begin
      next = 1'b1;
      overdrive_mv = margin_mv - up_mv;
    end else if (state_q[index] && margin_mv < down_mv) begin
      next = 1'b0;
      overdrive_mv = down_mv - margin_mv;
    end else begin
      return;
    end
    state_q[index] = next;
    blanked_until_ps[index] = $realtime + at_ps + blanking();
    delay_ps = at_ps + comparator_delay(overdrive_mv, next) + EDGE_JITTER_PS * gaussian();
    out_q[index] <= #(delay_ps) next;
  endtask

  // Tables at the bench's distance, cached because a table lookup is slow in Icarus
  real coupling_q [COILS][COILS];
  real first_q [16];
  real second_q [16];
  real sensitivity_q [16];
  real width_q [16];
  int  cached_distance_q = -1;

  task automatic load_distance(input int distance);
    for (int victim = 0; victim < COILS; victim++)
      for (int aggressor = 0; aggressor < COILS; aggressor++)
        coupling_q[victim][aggressor] = coupling(distance, victim, aggressor);
    for (int level = 1; level < 16; level++) begin
      first_q[level] = first_lobe_mv(level, distance);
      second_q[level] = second_ratio(level, distance);
      sensitivity_q[level] = sensitivity_mv(level, distance);
      width_q[level] = lobe_width_ps(level, distance);
    end
    cached_distance_q = distance;
    $display("slice_model: %0.0f um, D2 shares %0.3f of the same group and %0.3f of the other", distance_um,
             same_share(distance, 2), other_share(distance, 2));
  endtask

  // Launch one group's bits and receive them at every coil
  int  level_q [COILS];
  real drive_q [COILS];

  task launch(input int group, input int bit_index, input logic [35:0] nibble, input int data_level,
              input int clock_level, input logic idle);
    int distance, index, strongest;
    real first_mv, second_mv, share_mv, largest_mv, polarity;
    logic bit_value, moved;

    distance = distance_index(distance_um);
    if (distance < 0) $fatal(1, "slice_model: distance %0.1f um has no table", distance_um);
    if (distance != cached_distance_q) load_distance(distance);
    // Face-down reverses the sign of every M
    polarity = face_down ? -1.0 : 1.0;

    // Drive the coils of the group that changed
    moved = 1'b0;
    for (int position = 0; position < COILS; position++) drive_q[position] = 0.0;
    for (int position = group; position < COILS; position += 2) begin
      index = index_at(position);
      level_q[position] = (index == CLOCK) ? clock_level : data_level;
      bit_value = nibble[4 * index + 3 - bit_index];
      if (bit_value != sent_q[index] && !idle && level_q[position] > 0 && !(index == CLOCK && clock_absent)) begin
        drive_q[position] = (bit_value ? 1.0 : -1.0) * first_q[level_q[position]];
        moved = 1'b1;
      end
      sent_q[index] = bit_value;
    end
    if (!moved) return;

    // Sum the doublet at each listening coil from its own and its neighbours' lobes
    for (int victim = 0; victim < COILS; victim++) begin
      if (victim % 2 != group && !track_hold_i) continue;
      first_mv = 0.0;
      second_mv = 0.0;
      largest_mv = 0.0;
      strongest = group;
      for (int aggressor = group; aggressor < COILS; aggressor += 2) begin
        if (drive_q[aggressor] == 0.0) continue;
        share_mv = polarity * coupling_q[victim][aggressor] * drive_q[aggressor];
        first_mv += share_mv;
        second_mv -= share_mv * second_q[level_q[aggressor]];
        if (share_mv * share_mv > largest_mv * largest_mv) begin
          largest_mv = share_mv;
          strongest = aggressor;
        end
      end

      // Trip on the sensitivity at the width of the largest lobe, the second lobe one width later
      index = index_at(victim);
      decide(index, first_mv, sensitivity_q[level_q[strongest]], -sensitivity_q[level_q[strongest]], 0.0);
      decide(index, second_mv, sensitivity_q[level_q[strongest]], -sensitivity_q[level_q[strongest]],
             width_q[level_q[strongest]]);
    end
  endtask

  // Serialise each nibble, group B half a UI after group A
  always @(posedge tx_clk_i) begin
    logic [35:0] nibble;
    int data_level, clock_level;
    logic idle;
    nibble = tx_nibble_i;
    data_level = tx_level_i;
    clock_level = clk_level_i;
    idle = tx_idle_i;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      launch(0, bit_index, nibble, data_level, clock_level, idle);
      #(UI_PS / 2);
      launch(1, bit_index, nibble, data_level, clock_level, idle);
      if (bit_index < 3) #(UI_PS / 2);
    end
  end

  // Check every comparator at rest once a UI, which is all that trim sees with the transmitters idle
  always begin
    #(UI_PS);
    for (int index = 0; index < COILS; index++) decide(index, 0.0, TRIP_UP_MV, TRIP_DOWN_MV, 0.0);
  end

  // Clock the samplers of each group from the clock comparator's edges through the interpolators
  int edges_q = 0;
  int sample_a_q = 0;
  int sample_b_q = 0;

  real previous_edge_ps = -1.0e9;

  // Pass only edges within two UIs of the last one, because the AC-coupled quadrature and interpolators
  // carry a running clock and not the single steps of the trim search
  always @(cmp_o[CLOCK]) begin
    if ($realtime - previous_edge_ps < 2.0 * UI_PS) begin
      edges_q++;
      sample_a_q <= #(clock_path_ps(pi_code_i) + HOLD_PS) edges_q;
      sample_b_q <= #(clock_path_ps(pi_code_i + GROUP_B_CODES) + HOLD_PS) edges_q;
    end
    previous_edge_ps = $realtime;
  end

  // Sample each lane, at random where its comparator moved inside the aperture. A stuck lane holds its
  // sampled data, and its comparator still trims.
  logic [7:0] history_q [8];
  int divider_q = -1;

  initial for (int lane = 0; lane < 8; lane++) history_q[lane] = '0;
  initial rx_clk_o = 1'b0;
  initial rx_byte_o = '0;

  task automatic sample_group(input int group);
    logic value;
    for (int lane = 0; lane < 8; lane++) begin
      if (group_of(position_of(lane)) != group) continue;
      if ($realtime - last_change_ps[lane] <= SETUP_PS + HOLD_PS) value = gaussian() > 0.0;
      else value = cmp_o[lane];
      if (stuck[lane] == 2'd1) value = 1'b0;
      if (stuck[lane] == 2'd2) value = 1'b1;
      history_q[lane] = {value, history_q[lane][7:1]};
    end
  endtask

  always @(sample_b_q) sample_group(1);

  // Divide by eight from the group A sampling clock, starting where the bench puts the divider
  always @(sample_a_q) begin
    logic [7:0][7:0] bytes;
    sample_group(0);
    if (divider_q < 0) divider_q = divider_state;
    divider_q = (divider_q + 1) % 8;
    if (divider_q == 0) begin
      for (int lane = 0; lane < 8; lane++) bytes[lane] = history_q[lane];
      rx_clk_o <= 1'b1;

      // Change the bytes a clock-to-q after the edge, so that a flop on rx_clk takes the previous byte
      rx_byte_o <= #(DEMUX_CLOCK_TO_Q_PS) bytes;
    end else if (divider_q == 4) begin
      rx_clk_o <= 1'b0;
    end
  end

endmodule
