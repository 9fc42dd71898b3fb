// Smoke testbench of the slice model
`timescale 1ps/1fs

module tb_slice_model;

  localparam real TX_PERIOD_PS = 500.0;
  localparam int HISTORY = 1 << 16;
  localparam int SETTLE_BYTES = 8;
  localparam int CHECK_BYTES = 64;

  logic            tx_clk = 1'b0;
  logic [8:0][3:0] tx_nibble = '0;
  logic [3:0]      tx_level = 4'd0;
  logic [3:0]      clk_level = 4'd0;
  logic            tx_idle = 1'b1;
  logic [8:0][4:0] trim = {9{5'd16}};
  logic            track_hold = 1'b0;
  logic [4:0]      pi_code = 5'd0;
  logic [8:0]      cmp;
  logic            rx_clk;
  logic [7:0][7:0] rx_byte;

  real             distance_um = 15.0;
  real             offset_mv [9];
  logic [1:0]      stuck [8];
  logic            face_down = 1'b0;
  logic            clock_absent = 1'b0;
  logic [2:0]      divider_state;
  real             blanking_ps = 0.0;
  int              closed_below = 0;

  int failures = 0;
  int seed = 7;

  slice_model dut (
    .tx_clk_i(tx_clk), .tx_nibble_i(tx_nibble), .tx_level_i(tx_level), .clk_level_i(clk_level),
    .tx_idle_i(tx_idle), .trim_i(trim), .track_hold_i(track_hold), .pi_code_i(pi_code),
    .cmp_o(cmp), .rx_clk_o(rx_clk), .rx_byte_o(rx_byte),
    .distance_um(distance_um), .offset_mv(offset_mv), .stuck(stuck), .face_down(face_down),
    .clock_absent(clock_absent), .clock_power_up(1'b0), .divider_state(divider_state), .blanking_ps(blanking_ps),
    .eye_shift_ps(0.0), .clock_gain(1.0), .closed_below(closed_below)
  );

  always #(TX_PERIOD_PS / 2) tx_clk = ~tx_clk;

  // Send PRBS7 on every data lane from its own start state, and 1010 on the clock lane
  logic [6:0] prbs_q [8];
  logic       sent [8][HISTORY];
  int         sent_count = 0;

  initial for (int lane = 0; lane < 8; lane++) prbs_q[lane] = 7'(lane * 13 + 1);

  always @(posedge tx_clk) begin
    logic [3:0] nibble;
    for (int lane = 0; lane < 8; lane++) begin
      for (int bit_index = 3; bit_index >= 0; bit_index--) begin
        logic next;
        next = prbs_q[lane][6] ^ prbs_q[lane][5];
        prbs_q[lane] = {prbs_q[lane][5:0], next};
        nibble[bit_index] = next;
        sent[lane][(sent_count + 3 - bit_index) % HISTORY] = next;
      end
      tx_nibble[lane] <= nibble;
    end
    tx_nibble[8] <= 4'b1010;
    sent_count += 4;
  end

  // Align each lane's bytes to the sent bits once, then count bytes that match
  int base [8];
  int matched [8];
  int errored [8];
  logic inverted [8];
  int received = 0;
  logic checking = 1'b0;

  function automatic logic byte_matches(input int lane, input int start, input logic [7:0] value);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ((sent[lane][(start + bit_index) % HISTORY] ^ inverted[lane]) !== value[bit_index]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic restart_check();
    for (int lane = 0; lane < 8; lane++) begin
      base[lane] = -1;
      inverted[lane] = 1'b0;
      matched[lane] = 0;
      errored[lane] = 0;
    end
    received = 0;
  endtask

  always @(negedge rx_clk) begin
    if (checking) begin
      received++;
      if (received > SETTLE_BYTES) begin
        for (int lane = 0; lane < 8; lane++) begin
          // Lock to the pattern or its inverse, as the logic's checker does
          if (base[lane] < 0) begin
            for (int start = sent_count - 8; start > sent_count - 400 && start >= 0 && base[lane] < 0; start--)
              for (int polarity = 0; polarity < 2 && base[lane] < 0; polarity++) begin
                inverted[lane] = polarity[0];
                if (byte_matches(lane, start, rx_byte[lane])) base[lane] = start;
              end
            if (base[lane] < 0) inverted[lane] = 1'b0;
          end else begin
            base[lane] += 8;
          end
          if (base[lane] >= 0 && byte_matches(lane, base[lane], rx_byte[lane])) matched[lane]++;
          else errored[lane]++;
        end
      end
    end
  end

  int rx_edges = 0;
  always @(posedge rx_clk) rx_edges++;

  task automatic wait_bytes(input int count);
    while (received <= SETTLE_BYTES + count) @(negedge rx_clk);
  endtask

  task automatic check(input logic condition, input string message);
    if (condition) $display("tb_slice_model: pass: %s", message);
    else begin
      $display("tb_slice_model: FAIL: %s", message);
      failures++;
    end
  endtask

  function automatic logic near(input real value, input real expected, input real tolerance);
    return value - expected < tolerance && expected - value < tolerance;
  endfunction

  // Lobe timing and sensitivity read back against the include file's own rows
  task automatic check_tables();
    real middle;
    middle = (dut.lobe_overdrive_mv(0) + dut.lobe_overdrive_mv(1)) / 2.0;
    $display("tb_slice_model: decision %0.2f ps and output %0.2f ps after the peak at %0.2f mV overdrive",
             dut.lobe_delay(dut.lobe_overdrive_mv(1), 1'b1, 1'b1), dut.lobe_delay(dut.lobe_overdrive_mv(1), 1'b1, 1'b0),
             dut.lobe_overdrive_mv(1));
    check(near(dut.lobe_delay(dut.lobe_overdrive_mv(1), 1'b1, 1'b1), dut.lobe_regenerated_rise_ps(1), 1e-6) &&
          near(dut.lobe_delay(dut.lobe_overdrive_mv(1), 1'b0, 1'b0), dut.lobe_output_fall_ps(1), 1e-6) &&
          near(dut.lobe_delay(middle, 1'b0, 1'b1),
               (dut.lobe_regenerated_fall_ps(0) + dut.lobe_regenerated_fall_ps(1)) / 2.0, 1e-6) &&
          near(dut.lobe_delay(0.0, 1'b1, 1'b0), dut.lobe_output_rise_ps(0), 1e-6),
          "lobe timing reads each row and column, halfway between rows and held below the first");
    check(near(dut.sensitivity_at(dut.curve_width_ps(1)), dut.curve_trip_mv(1), 1e-6) &&
          near(dut.sensitivity_at(dut.curve_width_ps(0) / 2.0), 2.0 * dut.curve_trip_mv(0), 1e-6) &&
          near(dut.sensitivity_at(dut.width_q[15]), dut.sensitivity_q[15], 0.01 * dut.sensitivity_q[15]),
          "sensitivity at any width follows the curve and agrees with the table's at a level's width");
  endtask

  // Wait for an edge of the clock comparator and a picosecond more, so that the model's track edges are
  // timed from that edge until the next one, a UI later
  task automatic after_clock_edge();
    @(dut.cmp_o[8]);
    #1;
  endtask

  // A code whose track rises 30 to 60 ps after the clock comparator's edge and falls a half UI later, so
  // that a lobe placed against either edge starts and is judged before the next clock edge moves them
  function automatic int quiet_code();
    real phase_ps;
    for (int code = 0; code < 28; code++) begin
      phase_ps = dut.track_rise_ps(0, code) - 125.0 * $floor(dut.track_rise_ps(0, code) / 125.0);
      if (phase_ps > 30.0 && phase_ps < 60.0) return code;
    end
    return -1;
  endfunction

  // Highest level at the bench's distance whose doublet does not ring, and the lowest that rings, holds at its
  // own first lobe, and has a threshold at least margin_mv over its sensitivity (or any, at 0 mV)
  function automatic int clean_level();
    for (int level = 15; level > 0; level--) if (!dut.rings_q[level]) return level;
    return -1;
  endfunction

  function automatic int ringing_level(input real margin_mv);
    for (int level = 1; level < 16; level++)
      if (dut.rings_q[level] && dut.hold_q[level] <= dut.first_q[level]
          && dut.hold_q[level] - dut.sensitivity_q[level] >= margin_mv) return level;
    return -1;
  endfunction

  // One first lobe of lane 0 with its decision due offset_ps after the next fall of its track, from the
  // rows at the overdrive given; returns whether the comparator changed state and the decisions lost. The
  // lobe is at least 40 ps wide and starts at least 16 ps before the fall, so that track hears it.
  task automatic lobe_against_fall(input real offset_ps, input real overdrive_mv, output logic moved,
                                   output int lost);
    real width_ps, threshold_mv, fall_ps, start_ps;
    logic was;
    width_ps = (offset_ps + 16.0 > 20.0) ? 2.0 * (offset_ps + 16.0) : 40.0;
    threshold_mv = dut.sensitivity_at(width_ps);
    after_clock_edge();
    fall_ps = dut.next_track_fall(0, $realtime);
    start_ps = fall_ps + offset_ps - width_ps / 2.0 - dut.lobe_delay(overdrive_mv, !dut.state_q[0], 1'b1);
    #(start_ps - $realtime);
    was = dut.state_q[0];
    lost = dut.decisions_lost;
    dut.first_lobe(0, clean_level(), was ? -(threshold_mv + overdrive_mv) : threshold_mv + overdrive_mv, $realtime,
                   width_ps, threshold_mv);
    moved = dut.state_q[0] != was;
    lost = dut.decisions_lost - lost;
  endtask

  // One 20 ps first lobe of lane 0 of which share arrives after its track rises; returns whether the
  // comparator changed state
  task automatic lobe_into_rise(input real share, input real amplitude_mv, output logic moved);
    real width_ps, rise_ps;
    logic was;
    width_ps = 20.0;
    after_clock_edge();
    rise_ps = dut.next_track_rise(0, $realtime);
    #(rise_ps - (1.0 - share) * width_ps - $realtime);
    was = dut.state_q[0];
    dut.first_lobe(0, clean_level(), was ? -amplitude_mv : amplitude_mv, $realtime, width_ps,
                   dut.sensitivity_at(width_ps));
    moved = dut.state_q[0] != was;
  endtask

  function automatic int locking_level();
    for (int level = 1; level < 16; level++) if (dut.locks_q[level]) return level;
    return -1;
  endfunction

  // One first lobe of lane 0 at the level's own width, starting lead_ps after its track rises, towards the other
  // state or towards the one it is in (along); returns whether the comparator changed state, the doublets left
  // unheld, and the output's change after the peak
  task automatic ringing_lobe(input int level, input real amplitude_mv, input real lead_ps, output logic moved,
                              output int unheld, output real settle_ps, input logic along = 1'b0);
    real start_ps;
    logic was;
    after_clock_edge();
    start_ps = dut.next_track_rise(0, $realtime) + lead_ps;
    #(start_ps - $realtime);
    was = dut.state_q[0];
    unheld = dut.doublets_unheld;
    dut.first_lobe(0, level, (was ^ along) ? -amplitude_mv : amplitude_mv, $realtime, dut.width_q[level],
                   dut.sensitivity_q[level]);
    moved = dut.state_q[0] != was;
    unheld = dut.doublets_unheld - unheld;
    #100;
    settle_ps = dut.last_change_ps[0] - (start_ps + dut.width_q[level] / 2.0);
  endtask

  // Trim search on the bare offset, as the logic does it with every transmitter idle
  int up [9];
  int down [9];

  task automatic trim_search();
    for (int index = 0; index < 9; index++) begin
      up[index] = -1;
      down[index] = -1;
    end
    for (int code = 31; code >= 0; code--) begin
      trim = {9{5'(code)}};
      #2000;
      for (int index = 0; index < 9; index++) if (up[index] < 0 && cmp[index]) up[index] = code;
    end
    for (int code = 0; code <= 31; code++) begin
      trim = {9{5'(code)}};
      #2000;
      for (int index = 0; index < 9; index++) if (down[index] < 0 && up[index] >= 0 && !cmp[index]) down[index] = code;
    end
  endtask

  initial begin
    int lanes_clean, lanes_dead, edges_before, lost, lost_early, lost_kept, lost_late, moved_early, moved_kept;
    int moved_late;
    int clipped_small, clipped_large;
    int ringing, unheld_level, locking, taken, left, heard_early, settled;
    real settle_ps;
    logic moved;
    real ideal;

    void'($value$plusargs("seed=%d", seed));
    $display("tb_slice_model: seed %0d", seed);
    divider_state = 3'($random(seed) >>> 16);
    for (int index = 0; index < 9; index++) offset_mv[index] = 0.0;
    for (int lane = 0; lane < 8; lane++) stuck[lane] = 2'd0;
    $display("tb_slice_model: divider state %0d, eye centre code %0d", divider_state, dut.CENTRE_CODE);

    // Lowest level at 28 um whose doublet neither rings nor locks
    distance_um = 28.0;
    tx_level = 4'd15;
    clk_level = 4'd15;
    tx_idle = 1'b0;
    pi_code = 5'(dut.CENTRE_CODE);
    #2000;
    for (int level = 15; level > 0 && !dut.rings_q[level] && !dut.locks_q[level]; level--) tx_level = 4'(level);
    clk_level = tx_level;
    $display("tb_slice_model: level %0d is the lowest at 28 um whose doublet neither rings nor locks", tx_level);
    restart_check();
    checking = 1'b1;
    wait_bytes(CHECK_BYTES);
    lanes_clean = 0;
    for (int lane = 0; lane < 8; lane++) begin
      $display("tb_slice_model: 28 um level %0d lane %0d: %0d bytes match, %0d in error%s", tx_level, lane,
               matched[lane], errored[lane], inverted[lane] ? ", inverted" : "");
      if (matched[lane] >= CHECK_BYTES && errored[lane] == 0) lanes_clean++;
    end
    check(lanes_clean == 8, $sformatf("level %0d at 28 um gives error-free bytes on every lane", tx_level));

    // Half a UI from the eye centre every lobe comes while its own track is low
    checking = 1'b0;
    pi_code = 5'((dut.CENTRE_CODE + 14) % 28);
    #20000;
    restart_check();
    checking = 1'b1;
    wait_bytes(CHECK_BYTES);
    lanes_dead = 0;
    for (int lane = 0; lane < 8; lane++) begin
      $display("tb_slice_model: 28 um level %0d code %0d lane %0d: %0d bytes match, %0d in error", tx_level, pi_code, lane,
               matched[lane], errored[lane]);
      if (matched[lane] == 0) lanes_dead++;
    end
    check(lanes_dead == 8, "no lane hears its lobes in the deaf half of its window");
    pi_code = 5'(dut.CENTRE_CODE);

    // Level 1 at 59 um with the clock at level 15
    checking = 1'b0;
    distance_um = 59.0;
    tx_level = 4'd1;
    clk_level = 4'd15;
    #20000;
    restart_check();
    checking = 1'b1;
    wait_bytes(CHECK_BYTES);
    lanes_dead = 0;
    for (int lane = 0; lane < 8; lane++) begin
      $display("tb_slice_model: 59 um level 1 lane %0d: %0d bytes match, %0d in error", lane, matched[lane],
               errored[lane]);
      if (matched[lane] == 0) lanes_dead++;
    end
    check(lanes_dead == 8, "level 1 at 59 um gives no matching byte on any lane");
    checking = 1'b0;

    // Clock that never reaches the receiver
    distance_um = 15.0;
    tx_level = 4'd4;
    clk_level = 4'd4;
    clock_absent = 1'b1;
    #5000;
    edges_before = rx_edges;
    #100000;
    $display("tb_slice_model: %0d rx_clk edges in 100 ns with the clock absent", rx_edges - edges_before);
    check(rx_edges == edges_before, "rx_clk stops with the clock absent");
    clock_absent = 1'b0;
    #5000;
    edges_before = rx_edges;
    #100000;
    $display("tb_slice_model: %0d rx_clk edges in 100 ns with the clock back", rx_edges - edges_before);
    check(rx_edges - edges_before >= 99, "rx_clk runs again with the clock back");

    // First lobes of lane 0 against its own track, with the data lanes closed and the clock running
    check_tables();
    closed_below = 16;
    pi_code = 5'(quiet_code());
    check(quiet_code() >= 0, $sformatf("code %0d places track 30 to 60 ps after the clock comparator's edge", pi_code));
    #20000;
    lost_early = 0;
    lost_kept = 0;
    lost_late = 0;
    moved_early = 0;
    moved_kept = 0;
    moved_late = 0;
    for (int trial = 0; trial < 8; trial++) begin
      lobe_against_fall(-8.0, 20.0, moved, lost);
      moved_early += moved;
      lost_early += lost;
      #1000;
      lobe_against_fall(dut.HANDOVER_PS - 8.0, 20.0, moved, lost);
      moved_kept += moved;
      lost_kept += lost;
      #1000;
      lobe_against_fall(dut.HANDOVER_PS + 8.0, 20.0, moved, lost);
      moved_late += moved;
      lost_late += lost;
      #1000;
    end
    $display("tb_slice_model: decisions 8 ps before the fall of track: %0d of 8 taken, %0d lost", moved_early, lost_early);
    $display("tb_slice_model: decisions %0.1f ps after the fall, 8 ps inside the hand-over: %0d of 8 taken, %0d lost",
             dut.HANDOVER_PS - 8.0, moved_kept, lost_kept);
    $display("tb_slice_model: decisions %0.1f ps after the fall, 8 ps past the hand-over: %0d of 8 taken, %0d lost",
             dut.HANDOVER_PS + 8.0, moved_late, lost_late);
    check(moved_early == 8 && lost_early == 0, "a decision that regenerates before track falls is taken");
    check(moved_kept == 8 && lost_kept == 0, "a decision that regenerates inside the hand-over after the fall is finished");
    check(moved_late == 0 && lost_late == 8, "a decision that regenerates past the hand-over is lost and the state kept");

    // A late rise keeps a quarter of a 20 ps lobe at half its height, which needs the sensitivity at 5 ps
    clipped_small = 0;
    clipped_large = 0;
    for (int trial = 0; trial < 4; trial++) begin
      lobe_into_rise(0.25, 1.5 * dut.sensitivity_at(20.0), moved);
      clipped_small += moved;
      #1000;
      lobe_into_rise(0.25, 2.0 * dut.sensitivity_at(5.0) + 20.0, moved);
      clipped_large += moved;
      #1000;
    end
    $display("tb_slice_model: lobes clipped to 5 ps by a late rise: %0d of 4 trip at 1.5 times the whole lobe's sensitivity",
             clipped_small);
    $display("tb_slice_model: lobes clipped to 5 ps by a late rise: %0d of 4 trip at twice the clipped part's", clipped_large);
    check(clipped_small == 0 && clipped_large == 4, "a lobe clipped by a late rise needs the sensitivity at its clipped width");

    // Ringing doublets at 15 um: one level below its own threshold, one above it, heard through the rise or after it
    ringing = ringing_level(0.0);
    unheld_level = ringing_level(8.0 * dut.NOISE_MV + 8.0 * dut.NOISE_MV);
    check(ringing > 0 && unheld_level > 0, $sformatf("levels %0d and %0d ring at 15 um, the second %0.0f mV over its sensitivity", ringing, unheld_level, 16.0 * dut.NOISE_MV));
    if (ringing > 0 && unheld_level > 0) begin
      taken = 0;
      left = 0;
      heard_early = 0;
      settled = 0;
      for (int trial = 0; trial < 4; trial++) begin
        ringing_lobe(unheld_level, (dut.sensitivity_q[unheld_level] + dut.hold_q[unheld_level]) / 2.0,
                     dut.TRACK_RISE_TAIL_PS + 2.0, moved, lost, settle_ps);
        left += !moved && lost == 1;
        #1000;
        ringing_lobe(ringing, dut.hold_q[ringing] + 20.0, dut.TRACK_RISE_TAIL_PS + 2.0, moved, lost, settle_ps);
        taken += moved && lost == 0;
        settled += moved && near(settle_ps, dut.settled_output_ps_q[ringing][dut.state_q[0]], 7.0);
        $display("tb_slice_model: ringing level %0d output %0.1f ps after the peak, its table %0.1f ps", ringing,
                 settle_ps, dut.settled_output_ps_q[ringing][dut.state_q[0]]);
        #1000;
        ringing_lobe(ringing, dut.hold_q[ringing] + 20.0, 2.0, moved, lost, settle_ps);
        heard_early += moved;
        #1000;
      end
      check(left == 4, $sformatf("a ringing doublet of level %0d between its sensitivity and its own threshold leaves the state, %0d of 4", unheld_level, left));
      check(taken == 4 && settled == 4, $sformatf("a ringing doublet of level %0d over its threshold is taken and settles as its table says, %0d and %0d of 4", ringing, taken, settled));
      check(heard_early == 0, $sformatf("a ringing doublet 2 ps after the rise of track is not heard, %0d of 4 were",
            heard_early));
    end
    locking = locking_level();
    check(locking > 0, $sformatf("level %0d locks from rest at 15 um", locking));
    if (locking > 0) begin
      taken = 0;
      for (int trial = 0; trial < 4; trial++) begin
        ringing_lobe(locking, dut.first_q[locking], dut.TRACK_RISE_TAIL_PS + 2.0, moved, lost, settle_ps, 1'b1);
        taken += moved;
        #1000;
      end
      check(taken == 4, $sformatf("a doublet of level %0d that finds the comparator on its side already trips it the other way on its later lobe, %0d of 4", locking, taken));
    end
    closed_below = 0;
    pi_code = 5'(dut.CENTRE_CODE);

    // Trim with every transmitter idle and the windows held open
    tx_idle = 1'b1;
    track_hold = 1'b1;
    offset_mv[0] = 20.0;
    offset_mv[1] = -20.0;
    offset_mv[3] = 60.0;
    offset_mv[8] = 10.0;
    #5000;
    edges_before = rx_edges;
    trim_search();
    check(rx_edges == edges_before, "rx_clk stays still while the trim search moves the clock comparator");
    for (int index = 0; index < 9; index++) begin
      ideal = 16.0 - offset_mv[index] / dut.TRIM_STEP_MV;
      $display("tb_slice_model: comparator %0d offset %0.1f mV: trips up at code %0d, down at %0d, ideal %0.1f",
               index, offset_mv[index], up[index], down[index], ideal);
      if (index == 3) begin
        check(up[index] < 0 || down[index] < 0, "a +60 mV offset has no midpoint in the trim range");
      end else begin
        check(up[index] >= 0 && down[index] >= 0 && (up[index] + down[index]) / 2.0 - ideal < 1.0 &&
              ideal - (up[index] + down[index]) / 2.0 < 1.0,
              $sformatf("comparator %0d trims to its midpoint", index));
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #3000000;
    $display("tb_slice_model: FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
