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

  // Bench settings
  input  real             distance_um,
  input  real             offset_mv [9],
  input  logic [1:0]      stuck [8],
  input  logic            face_down,
  input  logic            clock_absent,
  input  logic            clock_power_up,
  input  logic [2:0]      divider_state,
  input  real             blanking_ps,
  input  real             eye_shift_ps,
  input  real             clock_gain,
  input  int              closed_below
);

  `include `SLICE_TABLES

  localparam int COILS = 9;
  localparam int CLOCK = 8;
  localparam int CLOCK_POSITION = 4;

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

  function automatic int group_of(input int index);
    return position_of(index) % 2;
  endfunction

  // Comparator state and the counts printed at the end of a run
  logic state_q [COILS];
  logic out_q [COILS];
  real  blanked_until_ps [COILS];
  real  last_change_ps [COILS];
  logic sent_q [COILS];
  int   seed = 1;
  int   decisions_lost = 0;
  int   doublets_unheld = 0;
  int   doublets_locked = 0;
  int   rest_flips = 0;
  int   clock_second_lobe_trips = 0;
  int   data_second_lobe_trips = 0;
  int   data_launches = 0;
  real  previous_edge_ps = -1.0e9;

  function automatic logic clock_running();
    return $realtime - previous_edge_ps < 2.0 * UI_PS;
  endfunction

  // One stream of draws for each comparator, each sampler and the power-up states, so that the draws
  // don't depend on the order in which a simulator runs processes that wake at the same time
  localparam int STREAMS = COILS + 8 + 1;
  localparam int POWER_UP = COILS + 8;

  int streams [STREAMS];

  function automatic real gaussian(input int stream);
    int value;
    value = streams[stream];
    gaussian = $dist_normal(value, 0, 1000000) / 1.0e6;
    streams[stream] = value;
  endfunction

  // Draw the data comparators' power-up states, and take the clock comparator's from the bench
  initial begin
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    for (int stream = 0; stream < STREAMS; stream++) streams[stream] = seed * 7919 + stream * 104729 + 1;
    for (int index = 0; index < COILS; index++) begin
      state_q[index] = 1'b0;
      out_q[index] = 1'b0;
      blanked_until_ps[index] = 0.0;
      last_change_ps[index] = -1.0e9;
      sent_q[index] = 1'b0;
    end

    // Wait a picosecond for the bench's settings, which it makes at time 0 in no fixed order
    #1;
    for (int index = 0; index < CLOCK; index++) begin
      state_q[index] = gaussian(POWER_UP) > 0.0;
      out_q[index] = state_q[index];
    end
    state_q[CLOCK] = clock_power_up;
    out_q[CLOCK] = clock_power_up;
    $display("slice_model: tables of corner %s, hysteresis %0.2f mV, trim step %0.3f mV, eye centre at code %0d",
             TABLE_CORNER, HYSTERESIS_MV, TRIM_STEP_MV, CENTRE_CODE);
    $display("slice_model: seed %0d, clock comparator powers up at %0d", seed, clock_power_up);
  end

  final begin
    $display("slice_model: %0d decisions lost to a falling track, %0d rest states flipped by noise in a listening half UI",
             decisions_lost, rest_flips);
    $display("slice_model: %0d clock and %0d data comparator trips on a second lobe", clock_second_lobe_trips,
             data_second_lobe_trips);
    $display("slice_model: %0d ringing doublets turned back below their own threshold", doublets_unheld);
    $display("slice_model: %0d doublets whose later lobe tripped a comparator from rest", doublets_locked);
  end

  for (genvar index = 0; index < COILS; index++) begin : g_output
    assign cmp_o[index] = out_q[index];
  end

  // Comparator trip centre at a trim code
  function automatic real trip_centre_at(input int index, input int code);
    return offset_mv[index] + trim_shift_mv(code);
  endfunction

  function automatic real trip_centre_mv(input int index);
    logic [4:0] code;
    code = trim_i[index];
    return trip_centre_at(index, code);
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

  // Lobe timing after the lobe's peak against overdrive, to the latch's regeneration or to the output's
  // crossing, linear between rows and held beyond them
  function automatic real lobe_column(input int row, input logic rising, input logic latch);
    if (latch) return rising ? lobe_regenerated_rise_ps(row) : lobe_regenerated_fall_ps(row);
    return rising ? lobe_output_rise_ps(row) : lobe_output_fall_ps(row);
  endfunction

  function automatic real lobe_delay(input real overdrive_mv, input logic rising, input logic latch);
    real share;
    if (overdrive_mv <= lobe_overdrive_mv(0)) return lobe_column(0, rising, latch);
    for (int row = 1; row < LOBE_ROWS; row++) begin
      if (overdrive_mv <= lobe_overdrive_mv(row)) begin
        share = (overdrive_mv - lobe_overdrive_mv(row - 1)) / (lobe_overdrive_mv(row) - lobe_overdrive_mv(row - 1));
        return lobe_column(row - 1, rising, latch)
               + share * (lobe_column(row, rising, latch) - lobe_column(row - 1, rising, latch));
      end
    end
    return lobe_column(LOBE_ROWS - 1, rising, latch);
  endfunction

  // Sensitivity at any width, log-log between the curve's widths, in proportion to the width below the
  // narrowest and flat above the widest, as the table writer reads it for whole lobes
  function automatic real sensitivity_at(input real width_ps);
    real share;
    if (width_ps <= curve_width_ps(0)) return curve_trip_mv(0) * curve_width_ps(0) / width_ps;
    for (int point = 1; point < CURVE_POINTS; point++) begin
      if (width_ps <= curve_width_ps(point)) begin
        share = $ln(width_ps / curve_width_ps(point - 1)) / $ln(curve_width_ps(point) / curve_width_ps(point - 1));
        return $exp($ln(curve_trip_mv(point - 1)) + share * $ln(curve_trip_mv(point) / curve_trip_mv(point - 1)));
      end
    end
    return curve_trip_mv(CURVE_POINTS - 1);
  endfunction

  // Tables at the bench's distance, cached because a table lookup is slow in Icarus
  real coupling_q [COILS][COILS];
  real first_q [16];
  real second_q [16];
  real sensitivity_q [16];
  real width_q [16];
  real undershoot_q [16];
  real undershoot_ps_q [16];
  real lobe_peak_ps_q;
  int  cached_distance_q = -1;

  // Own doublets at the bench's distance, their times indexed by the direction (1 rising)
  logic rings_q [16];
  logic locks_q [16];
  real  hold_q [16];
  real  settled_output_ps_q [16][2];
  real  settled_decision_ps_q [16][2];

  // Front end: one pole, the first lobe a triangle of the table's width and the second an exponential of
  // the same area, because the coil current returns to zero. Its peak and its undershoot per mV of first
  // lobe, and the time of the undershoot after the lobe starts.
  localparam int FRONT_END_STEPS = 400;

  task automatic front_end(input real width_ps, input real ratio, input real pole_ps, output real peak,
                           output real undershoot, output real undershoot_ps);
    real decay_ps, span_ps, step_ps, time_ps, input_mv, output_mv, keep;
    decay_ps = (ratio > 0.0) ? width_ps / (2.0 * ratio) : 0.0;
    span_ps = width_ps + 6.0 * ((decay_ps > pole_ps) ? decay_ps : pole_ps);
    step_ps = span_ps / FRONT_END_STEPS;
    keep = $exp(-step_ps / pole_ps);
    output_mv = 0.0;
    peak = 0.0;
    undershoot = 0.0;
    undershoot_ps = width_ps;
    for (int step = 1; step <= FRONT_END_STEPS; step++) begin
      time_ps = (step - 0.5) * step_ps;
      if (time_ps < width_ps) input_mv = 1.0 - ((time_ps > width_ps / 2.0) ? time_ps - width_ps / 2.0
                                                                            : width_ps / 2.0 - time_ps) / (width_ps / 2.0);
      else if (ratio > 0.0) input_mv = -ratio * $exp(-(time_ps - width_ps) / decay_ps);
      else input_mv = 0.0;
      output_mv = input_mv + (output_mv - input_mv) * keep;
      if (output_mv > peak) peak = output_mv;
      if (-output_mv > undershoot) begin
        undershoot = -output_mv;
        undershoot_ps = step * step_ps;
      end
    end
  endtask

  // Pole of each level: the one at which the table's sensitivity just reaches the static trip point
  task automatic fit_front_end(input int level);
    real low_ps, high_ps, pole_ps, peak, undershoot, undershoot_ps;
    low_ps = 0.5;
    high_ps = 500.0;
    for (int step = 0; step < 30; step++) begin
      pole_ps = $sqrt(low_ps * high_ps);
      front_end(width_q[level], second_q[level], pole_ps, peak, undershoot, undershoot_ps);
      if (peak * sensitivity_q[level] > HYSTERESIS_MV) low_ps = pole_ps;
      else high_ps = pole_ps;
    end
    undershoot_q[level] = undershoot;
    undershoot_ps_q[level] = undershoot_ps;
  endtask

  // Load the tables at the bench's distance
  task automatic load_distance(input int distance);
    for (int victim = 0; victim < COILS; victim++)
      for (int aggressor = 0; aggressor < COILS; aggressor++)
        coupling_q[victim][aggressor] = coupling(distance, victim, aggressor);
    lobe_peak_ps_q = 0.0;
    for (int level = 1; level < 16; level++) begin
      first_q[level] = first_lobe_mv(level, distance);
      second_q[level] = second_ratio(level, distance);
      sensitivity_q[level] = sensitivity_mv(level, distance);
      width_q[level] = lobe_width_ps(level, distance);
      rings_q[level] = doublet_rings(level, distance) > 0.5;
      locks_q[level] = doublet_locks(level, distance) > 0.5;
      hold_q[level] = doublet_hold_mv(level, distance);
      settled_output_ps_q[level][1] = doublet_output_rise_ps(level, distance);
      settled_output_ps_q[level][0] = doublet_output_fall_ps(level, distance);
      settled_decision_ps_q[level][1] = doublet_decision_rise_ps(level, distance);
      settled_decision_ps_q[level][0] = doublet_decision_fall_ps(level, distance);
      if (width_q[level] / 2.0 > lobe_peak_ps_q) lobe_peak_ps_q = width_q[level] / 2.0;
      fit_front_end(level);
    end
    cached_distance_q = distance;
    $display("slice_model: %0.0f um, D2 shares %0.3f of the same group and %0.3f of the other", distance_um,
             same_share(distance, 2), other_share(distance, 2));
    $display("slice_model: second-lobe undershoot per mV of first lobe %0.3f at level 3, %0.3f at level 15",
             undershoot_q[3], undershoot_q[15]);
  endtask

  // Transmitter: the first lobe of every coil of one group whose bit changed
  int  level_q [COILS];
  real drive_q [COILS];

  task automatic transmit(input int group, input int bit_index, input logic [35:0] nibble, input int data_level,
                          input int clock_level, input logic idle, output logic moved);
    int index;
    logic bit_value, driven;
    moved = 1'b0;
    for (int position = 0; position < COILS; position++) drive_q[position] = 0.0;
    for (int position = group; position < COILS; position += 2) begin
      index = index_at(position);
      level_q[position] = (index == CLOCK) ? clock_level : data_level;
      bit_value = nibble[4 * index + 3 - bit_index];
      driven = !idle && level_q[position] > 0;
      if (index != CLOCK && level_q[position] < closed_below) driven = 1'b0;
      if (index == CLOCK && clock_absent) driven = 1'b0;

      if (driven && bit_value != sent_q[index]) begin
        drive_q[position] = (bit_value ? 1.0 : -1.0) * first_q[level_q[position]];
        if (index == CLOCK) drive_q[position] *= clock_gain;
        else data_launches++;
        moved = 1'b1;
      end
      sent_q[index] = bit_value;
    end
  endtask

  // Start of a level's first lobe after its launch. Every level's first lobe peaks at the same time after its
  // data edge, while the widths grow threefold over the levels, so lobes are aligned on their peaks and the
  // widest starts at the launch.
  function automatic real lobe_start_ps(input int level);
    return lobe_peak_ps_q - width_q[level] / 2.0;
  endfunction

  // Coupling: the doublet at one coil from the lobes of the group, and the level of its largest share
  task automatic couple(input int victim, input int group, output real first_mv, output real second_mv,
                        output int strongest);
    real share_mv, largest_mv, polarity;

    // Face-down reverses the sign of every M
    polarity = face_down ? -1.0 : 1.0;
    first_mv = 0.0;
    second_mv = 0.0;
    largest_mv = 0.0;
    strongest = group;
    for (int aggressor = group; aggressor < COILS; aggressor += 2) begin
      if (drive_q[aggressor] == 0.0) continue;
      share_mv = polarity * coupling_q[victim][aggressor] * drive_q[aggressor];
      first_mv += share_mv;
      second_mv -= share_mv * undershoot_q[level_q[aggressor]];
      if (share_mv * share_mv > largest_mv * largest_mv) begin
        largest_mv = share_mv;
        strongest = aggressor;
      end
    end
  endtask

  // Comparator output, a delay after the trip, through a short queue of changes per comparator and one
  // process each. Verilator loses delayed assignments pending together on one variable, and Icarus
  // loses the arguments of a process forked from an automatic task.
  localparam int PENDING = 4;

  real  output_due_ps [COILS][PENDING];
  logic output_value [COILS][PENDING];
  int   output_head [COILS];
  int   output_tail [COILS];

  initial for (int index = 0; index < COILS; index++) begin
    output_head[index] = 0;
    output_tail[index] = 0;
  end

  // Round an event time to the femtosecond, so that both simulators schedule it at exactly the same instant
  function automatic real quantise(input real time_ps);
    return $floor(time_ps * 1000.0 + 0.5) / 1000.0;
  endfunction

  task automatic drive_output(input int index, input real delay_ps, input logic value);
    if (output_tail[index] - output_head[index] >= PENDING)
      $fatal(1, "slice_model: comparator %0d has too many pending changes", index);
    output_due_ps[index][output_tail[index] % PENDING] = quantise($realtime + delay_ps);
    output_value[index][output_tail[index] % PENDING] = value;
    output_tail[index]++;
  endtask

  for (genvar index = 0; index < COILS; index++) begin : g_change
    always begin
      real wait_ps;
      wait (output_tail[index] != output_head[index]);
      wait_ps = output_due_ps[index][output_head[index] % PENDING] - $realtime;
      if (wait_ps > 0.0) #(wait_ps);
      if (out_q[index] != output_value[index][output_head[index] % PENDING]) last_change_ps[index] = $realtime;
      out_q[index] = output_value[index][output_head[index] % PENDING];
      output_head[index]++;
    end
  end

  // Next fall of a group's track at or after a time, from the clock comparator's last edge, which comes
  // once a UI
  function automatic real next_track_fall(input int group, input real after_ps);
    real fall_ps;
    fall_ps = previous_edge_ps + track_fall_ps(group, pi_code_i) + eye_shift_ps;
    return fall_ps + UI_PS * $ceil((after_ps - fall_ps) / UI_PS);
  endfunction

  function automatic real next_track_rise(input int group, input real after_ps);
    real rise_ps;
    rise_ps = previous_edge_ps + track_rise_ps(group, pi_code_i) + eye_shift_ps;
    return rise_ps + UI_PS * $ceil((after_ps - rise_ps) / UI_PS);
  endfunction

  // A data comparator listens while its own track is high, that is from the rise after the last fall
  function automatic logic listening(input int index, input real time_ps);
    real fall_ps;
    if (index == CLOCK || track_hold_i || !clock_running()) return 1'b1;
    fall_ps = next_track_fall(group_of(index), time_ps);
    if (fall_ps > time_ps) fall_ps -= UI_PS;
    return time_ps >= next_track_rise(group_of(index), fall_ps);
  endfunction

  // End of blanking after a trip. It is self-timed, and a data comparator whose track falls first stays
  // deaf until track rises again, by which time its low half has cleared the blanking. The clock
  // comparator and every comparator under hold keep the self-timed length.
  function automatic real blanking_end(input int index, input real trip_ps);
    real end_ps, fall_ps;
    end_ps = trip_ps + blanking();
    if (index == CLOCK || track_hold_i || !clock_running()) return end_ps;
    fall_ps = next_track_fall(group_of(index), trip_ps);
    return (fall_ps < end_ps) ? next_track_rise(group_of(index), fall_ps) : end_ps;
  endfunction

  // Sampling instant of a group after the clock comparator's edge
  function automatic real sampling_ps(input int group);
    return ((group == 0) ? clock_path_ps(pi_code_i) : group_b_path_ps(pi_code_i)) + eye_shift_ps + HOLD_PS;
  endfunction

  // Comparator: compare a second lobe or the rest level against the static trip points, at_ps after now,
  // with the offset, trim and noise. A second lobe that arrives while its track is low is not heard.
  task automatic compare(input int index, input real input_mv, input real up_mv, input real down_mv,
                         input real at_ps, input logic at_rest);
    real margin_mv, overdrive_mv, delay_ps, trip_ps;
    logic next, noiseless;
    trip_ps = $realtime + at_ps;
    if (trip_ps < blanked_until_ps[index]) return;
    if (!at_rest && !listening(index, trip_ps)) return;
    margin_mv = input_mv - trip_centre_mv(index);

    // Draw noise only near a trip point, to keep the idle comparators cheap
    if (state_q[index] ? margin_mv > down_mv + NOISE_REACH * NOISE_MV : margin_mv < up_mv - NOISE_REACH * NOISE_MV)
      return;
    noiseless = state_q[index] ? margin_mv < down_mv : margin_mv > up_mv;
    margin_mv -= NOISE_MV * gaussian(index);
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
    blanked_until_ps[index] = blanking_end(index, trip_ps);
    delay_ps = at_ps + comparator_delay(overdrive_mv, next) + EDGE_JITTER_PS * gaussian(index);
    drive_output(index, delay_ps, next);

    // Count what the budgets count, in mission mode only
    if (!track_hold_i && clock_running()) begin
      if (at_rest && !noiseless) rest_flips++;
      if (!at_rest && at_ps > 0.0) begin
        if (index == CLOCK) clock_second_lobe_trips++;
        else data_second_lobe_trips++;
      end
    end
  endtask

  // Start of the part of a lobe that the comparator hears: the lobe's start while track has been high for tail_ps,
  // else tail_ps after a rise of track inside the lobe, else -1 for a lobe that comes and goes in the deaf half
  function automatic real heard_from(input int index, input real start_ps, input real width_ps, input real tail_ps);
    real rise_ps;
    if (listening(index, start_ps - tail_ps) && listening(index, start_ps)) return start_ps;
    rise_ps = next_track_rise(group_of(index), start_ps - tail_ps) + tail_ps;
    return (rise_ps < start_ps + width_ps) ? rise_ps : -1.0;
  endfunction

  // First lobe: a triangle from start_ps over width_ps. A late rise of track clips it, and the part heard
  // then needs the sensitivity at its own width. The latch finishes a decision that regenerates up to the
  // hand-over after the fall of the track it was heard in, and keeps its state when the decision comes later.
  // The latch turns back on the later lobes of a ringing doublet and decides again, so such a doublet holds only
  // from its own first lobe, settles late, and is heard only once track has risen to nine tenths, because a
  // ringing doublet heard through the rise follows its later lobes. A doublet whose first lobe finds the
  // comparator already on its side trips it from rest on its later lobe one lobe width on, where the
  // characterisation found that it does and that lobe is heard, so a comparator that misses one lobe of such a
  // doublet follows the later lobes inverted.
  task automatic first_lobe(input int index, input int level, input real input_mv, input real start_ps,
                            input real width_ps, input real sensitivity_mv);
    real heard_ps, peak_ps, kept_ps, height, threshold_mv, margin_mv, overdrive_mv, jitter_ps, decided_ps, settle_ps;
    logic next, windowed, ringing;
    if (start_ps < blanked_until_ps[index]) return;
    ringing = rings_q[level];
    heard_ps = heard_from(index, start_ps, width_ps, ringing ? TRACK_RISE_TAIL_PS : 0.0);
    if (heard_ps < 0.0) return;

    // Clip the lobe at the rise of track
    peak_ps = start_ps + width_ps / 2.0;
    kept_ps = start_ps + width_ps - heard_ps;
    height = (heard_ps <= peak_ps) ? 1.0 : kept_ps / (width_ps / 2.0);
    threshold_mv = (heard_ps > start_ps) ? sensitivity_at(kept_ps) : sensitivity_mv;
    margin_mv = height * input_mv - trip_centre_mv(index);

    // Trip from rest on the later lobe where the first finds the comparator on its side already
    if (locks_q[level] && (state_q[index] ? margin_mv > threshold_mv : margin_mv < -threshold_mv)) begin
      trip_from_rest(index, start_ps + 1.5 * width_ps, width_ps);
      return;
    end

    // Draw noise only near a trip point, to keep the idle comparators cheap
    if (state_q[index] ? margin_mv > -threshold_mv + NOISE_REACH * NOISE_MV
                       : margin_mv < threshold_mv - NOISE_REACH * NOISE_MV)
      return;
    margin_mv -= NOISE_MV * gaussian(index);
    if (!state_q[index] && margin_mv > threshold_mv) begin
      next = 1'b1;
      overdrive_mv = margin_mv - threshold_mv;
    end else if (state_q[index] && margin_mv < -threshold_mv) begin
      next = 1'b0;
      overdrive_mv = -threshold_mv - margin_mv;
    end else begin
      return;
    end

    // Leave the state where a ringing doublet turns the latch back for good
    if (ringing && (next ? margin_mv : -margin_mv) < hold_q[level]) begin
      if (!track_hold_i && clock_running()) doublets_unheld++;
      return;
    end

    // Time the decision from the peak of the part heard
    if (heard_ps > peak_ps) peak_ps = heard_ps;
    jitter_ps = EDGE_JITTER_PS * gaussian(index);
    decided_ps = peak_ps + jitter_ps + (ringing ? settled_decision_ps_q[level][next] : lobe_delay(overdrive_mv, next, 1'b1));
    windowed = index != CLOCK && !track_hold_i && clock_running();
    if (windowed && next_track_fall(group_of(index), heard_ps) < decided_ps - HANDOVER_PS) begin
      decisions_lost++;
      return;
    end
    state_q[index] = next;
    blanked_until_ps[index] = blanking_end(index, start_ps);
    settle_ps = ringing ? settled_output_ps_q[level][next] : lobe_delay(overdrive_mv, next, 1'b0);
    drive_output(index, peak_ps + settle_ps + jitter_ps - $realtime, next);
  endtask

  // Later lobe of a doublet that trips a comparator from rest, peaking at peak_ps, when it is heard and not blanked
  task automatic trip_from_rest(input int index, input real peak_ps, input real width_ps);
    real jitter_ps;
    logic next;
    if (peak_ps < blanked_until_ps[index] || !listening(index, peak_ps)) return;
    next = !state_q[index];
    state_q[index] = next;
    blanked_until_ps[index] = blanking_end(index, peak_ps - width_ps / 2.0);
    jitter_ps = EDGE_JITTER_PS * gaussian(index);
    drive_output(index, peak_ps + lobe_delay(0.0, next, 1'b0) + jitter_ps - $realtime, next);
    if (!track_hold_i && clock_running()) doublets_locked++;
  endtask

  // Receive one group's lobes at every coil that listens in its half UI
  task automatic receive(input int group);
    real first_mv, second_mv;
    int strongest, index, level;
    for (int victim = 0; victim < COILS; victim++) begin
      if (victim % 2 != group && !track_hold_i) continue;
      couple(victim, group, first_mv, second_mv, strongest);

      // Trip on the sensitivity at the width of the largest lobe. The second lobe meets the first still
      // held in the front end, so only the undershoot that is left can pass a static trip point.
      index = index_at(victim);
      level = level_q[strongest];
      first_lobe(index, level, first_mv, $realtime + lobe_start_ps(level), width_q[level], sensitivity_q[level]);
      compare(index, second_mv, TRIP_UP_MV, TRIP_DOWN_MV, lobe_start_ps(level) + undershoot_ps_q[level], 1'b0);
    end
  endtask

  // Check every listening comparator at rest, which is all that trim sees with the transmitters idle
  task automatic rest(input int group);
    for (int index = 0; index < COILS; index++)
      if (track_hold_i || group_of(index) == group) compare(index, 0.0, TRIP_UP_MV, TRIP_DOWN_MV, 0.0, 1'b1);
  endtask

  // Launch one group's bits
  task automatic launch(input int group, input int bit_index, input logic [35:0] nibble, input int data_level,
                        input int clock_level, input logic idle);
    int distance;
    logic moved;
    distance = distance_index(distance_um);
    if (distance < 0) $fatal(1, "slice_model: distance %0.1f um has no table", distance_um);
    if (distance != cached_distance_q) load_distance(distance);
    transmit(group, bit_index, nibble, data_level, clock_level, idle, moved);
    if (moved) receive(group);
  endtask

  // Serialise each nibble, group B half a UI after group A, each group checked at rest in its own half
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
      #(UI_PS / 4);
      rest(0);
      #(UI_PS / 4);
      launch(1, bit_index, nibble, data_level, clock_level, idle);
      #(UI_PS / 4);
      rest(1);
      if (bit_index < 3) #(UI_PS / 4);
    end
  end

  // Clock path: each clock comparator edge reaches both groups' samplers through the interpolators.
  // Only edges within two UIs of the last one pass, because the AC-coupled quadrature and interpolators
  // carry a running clock and not the single steps of the trim search.
  // Sampling clock of each group through its own queue, because a path longer than a UI leaves
  // several edges in flight. An edge whose path a new code has shortened waits behind the edges already
  // in flight, which the logic's flush after every code change covers.
  localparam int EDGES = 8;

  real strobe_due_ps [2][EDGES];
  int  strobe_head [2];
  int  strobe_tail [2];

  initial for (int group = 0; group < 2; group++) begin
    strobe_head[group] = 0;
    strobe_tail[group] = 0;
  end

  task automatic strobe(input int group, input real delay_ps);
    if (strobe_tail[group] - strobe_head[group] >= EDGES) $fatal(1, "slice_model: too many sampling edges in flight");
    strobe_due_ps[group][strobe_tail[group] % EDGES] = quantise($realtime + delay_ps);
    strobe_tail[group]++;
  endtask

  for (genvar group = 0; group < 2; group++) begin : g_strobe
    always begin
      real wait_ps;
      wait (strobe_tail[group] != strobe_head[group]);
      wait_ps = strobe_due_ps[group][strobe_head[group] % EDGES] - $realtime;
      if (wait_ps > 0.0) #(wait_ps);
      strobe_head[group]++;
      sample(group);
    end
  end

  always @(cmp_o[CLOCK]) begin
    if (clock_running()) begin
      strobe(0, sampling_ps(0));
      strobe(1, sampling_ps(1));
    end
    previous_edge_ps = $realtime;
  end

  // Samplers: each lane at random where its comparator moved inside the aperture. A stuck lane holds its
  // sampled data, and its comparator still trims.
  logic [7:0] history_q [8];
  int divider_q = -1;

  initial for (int lane = 0; lane < 8; lane++) history_q[lane] = '0;
  initial rx_clk_o = 1'b0;
  initial rx_byte_o = '0;

  task automatic sample(input int group);
    logic value;
    for (int lane = 0; lane < 8; lane++) begin
      if (group_of(lane) != group) continue;
      if ($realtime - last_change_ps[lane] <= SETUP_PS + HOLD_PS) value = gaussian(COILS + lane) > 0.0;
      else value = cmp_o[lane];
      if (stuck[lane] == 2'd1) value = 1'b0;
      if (stuck[lane] == 2'd2) value = 1'b1;
      history_q[lane] = {value, history_q[lane][7:1]};
    end
    if (group == 0) demultiplex();
  endtask

  // Demultiplexer: divide by eight from the group A sampling clock, starting where the bench puts the
  // divider, and change the bytes a clock-to-q after the edge so that a flop on rx_clk takes the previous byte
  logic [7:0][7:0] bytes_q;
  real             bytes_due_ps = -1.0;

  always begin
    wait (bytes_due_ps >= 0.0);
    if (bytes_due_ps > $realtime) #(bytes_due_ps - $realtime);
    rx_byte_o = bytes_q;
    bytes_due_ps = -1.0;
  end

  task automatic demultiplex();
    if (divider_q < 0) divider_q = divider_state;
    divider_q = (divider_q + 1) % 8;
    if (divider_q == 0) begin
      for (int lane = 0; lane < 8; lane++) bytes_q[lane] = history_q[lane];
      rx_clk_o = 1'b1;
      bytes_due_ps = quantise($realtime + DEMUX_CLOCK_TO_Q_PS);
    end else if (divider_q == 4) begin
      rx_clk_o = 1'b0;
    end
  endtask

endmodule
