// Closed-loop training bench
`timescale 1ps/1fs

module tb_logic;

  localparam int  Sideband   = 16;
  localparam int  TrainLimit = 4000;
  localparam real WordPs     = 2000.0;
  localparam real TxPhasePs  = 730.0;
  localparam int  Codes      = 28;
  localparam int  Lanes      = 8;

  // Register addresses
  localparam logic [5:0] AddrCtrl       = 6'h00;
  localparam logic [5:0] AddrTrimClk    = 6'h04;
  localparam logic [5:0] AddrStatus     = 6'h05;
  localparam logic [5:0] AddrTrimData   = 6'h08;
  localparam logic [5:0] AddrSlip       = 6'h10;
  localparam logic [5:0] AddrShmooTried = 6'h19;
  localparam logic [5:0] AddrErrors     = 6'h20;
  localparam logic [5:0] AddrWords      = 6'h28;

  // Steps and causes in status
  localparam logic [2:0] StepTrim    = 3'd1;
  localparam logic [2:0] StepClock   = 3'd2;
  localparam logic [2:0] StepData    = 3'd3;
  localparam logic [2:0] StepCentre  = 3'd4;
  localparam logic [2:0] StepFraming = 3'd5;

  localparam logic [2:0] CauseRange   = 3'd1;
  localparam logic [2:0] CauseTimeout = 3'd2;
  localparam logic [2:0] CauseNoClock = 3'd3;
  localparam logic [2:0] CauseNoLevel = 3'd5;

  // Time-out of each step in word clocks, Trim to Framing
  int step_limit [1:5] = '{240, 720, 2000, 660, 120};

  // Cases
  typedef enum int {
    CaseRange, CaseStuckLow, CaseStuckHigh, CaseClockAbsent, CaseTrimClockOff, CaseTrimMargin,
    CaseFaceDown, CaseDivider0, CaseDivider1, CaseDivider2, CaseDivider3,
    CaseTimeoutTrim, CaseTimeoutClock, CaseTimeoutData, CaseTimeoutCentre, CaseTimeoutFraming,
    CaseEye
  } case_e;

  localparam int EyeCases = Codes;
  localparam int Cases    = int'(CaseEye) + EyeCases;

  // Clocks and resets of both dies
  // Resets start unknown, so that asserting them is an edge for every asynchronous reset
  logic clk = 1'b0;
  logic rst_n;
  logic tx_clk = 1'b0;
  logic tx_word_clk = 1'b0;
  logic tx_rst_n;

  always #(WordPs / 2) clk = ~clk;

  initial begin
    #(TxPhasePs);
    fork
      forever #(WordPs / 8) tx_clk = ~tx_clk;
      forever #(WordPs / 2) tx_word_clk = ~tx_word_clk;
    join
  end

  // Logic under test
  logic             bus_we = 1'b0, bus_re = 1'b0;
  logic [5:0]       bus_addr = '0;
  logic [15:0]      bus_wdata = '0;
  logic [15:0]      bus_rdata;
  logic [7:0][15:0] tx_word;
  logic [3:0]       tx_level, clk_level;
  logic             tx_idle, track_hold;
  logic [8:0][4:0]  trim;
  logic [4:0]       pi_code;
  logic [8:0]       cmp;
  logic             rx_clk;
  logic [7:0][7:0]  rx_byte;
  logic [15:0]      status;

  slice_logic u_logic (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .bus_we_i     (bus_we),
    .bus_re_i     (bus_re),
    .bus_addr_i   (bus_addr),
    .bus_wdata_i  (bus_wdata),
    .bus_rdata_o  (bus_rdata),
    .tx_word_o    (tx_word),
    .tx_level_o   (tx_level),
    .clk_level_o  (clk_level),
    .tx_idle_o    (tx_idle),
    .track_hold_o (track_hold),
    .trim_o       (trim),
    .pi_code_o    (pi_code),
    .cmp_i        (cmp),
    .rx_clk_i     (rx_clk),
    .rx_byte_i    (rx_byte),
    .status_o     (status)
  );

  // Sideband to the transmitting die
  logic [7:0][15:0] word_line [Sideband];
  logic [3:0]       level_line [Sideband];
  logic [3:0]       clock_line [Sideband];
  logic             idle_line [Sideband];

  always @(posedge clk or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      for (int stage = 0; stage < Sideband; stage++) begin
        word_line[stage]  <= '0;
        level_line[stage] <= '0;
        clock_line[stage] <= '0;
        idle_line[stage]  <= 1'b1;
      end
    end else begin
      word_line[0]  <= tx_word;
      level_line[0] <= tx_level;
      clock_line[0] <= clk_level;
      idle_line[0]  <= tx_idle;
      for (int stage = 1; stage < Sideband; stage++) begin
        word_line[stage]  <= word_line[stage-1];
        level_line[stage] <= level_line[stage-1];
        clock_line[stage] <= clock_line[stage-1];
        idle_line[stage]  <= idle_line[stage-1];
      end
    end
  end

  // Transmitting die, with the bench's own words and idle after training
  logic             user_words = 1'b0;
  logic             user_idle = 1'b0;
  logic [7:0]       user_index = '0;
  logic [15:0]      user_fill = '0;
  logic             fill_words = 1'b0;
  logic [8:0][15:0] far_word;
  logic [3:0]       far_level, far_clock;
  logic             far_idle;
  logic [8:0][3:0]  tx_nibble;

  function automatic logic [15:0] user_word(input int lane, input logic [7:0] index);
    return {index, 4'(lane), index[7:4] ^ 4'h9};
  endfunction

  always @(posedge tx_word_clk or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      far_word   <= '0;
      far_level  <= '0;
      far_clock  <= '0;
      far_idle   <= 1'b1;
      user_index <= '0;
    end else begin
      user_index <= user_index + 8'd1;
      for (int lane = 0; lane < Lanes; lane++) begin
        if (fill_words)      far_word[lane] <= user_fill;
        else if (user_words) far_word[lane] <= user_word(lane, user_index);
        else                 far_word[lane] <= word_line[Sideband-1][lane];
      end
      far_word[8] <= 16'haaaa;
      far_level   <= level_line[Sideband-1];
      far_clock   <= clock_line[Sideband-1];
      far_idle    <= idle_line[Sideband-1] || user_idle;
    end
  end

  for (genvar lane = 0; lane < 9; lane++) begin : g_tx
    tx_gearbox u_tx_gearbox (
      .clk_i    (tx_word_clk),
      .tx_clk_i (tx_clk),
      .rst_ni   (tx_rst_n),
      .word_i   (far_word[lane]),
      .nibble_o (tx_nibble[lane])
    );
  end

  // Analog slice
  real             distance_um = 43.0;
  real             offset_mv [9];
  logic [1:0]      stuck [8];
  logic            face_down = 1'b0;
  logic            clock_absent = 1'b0;
  logic [2:0]      divider_state = 3'd0;
  real             blanking_ps = 0.0;
  real             eye_shift_ps = 0.0;

  slice_model u_model (
    .tx_clk_i      (tx_clk),
    .tx_nibble_i   (tx_nibble),
    .tx_level_i    (far_level),
    .clk_level_i   (far_clock),
    .tx_idle_i     (far_idle),
    .trim_i        (trim),
    .track_hold_i  (track_hold),
    .pi_code_i     (pi_code),
    .cmp_o         (cmp),
    .rx_clk_o      (rx_clk),
    .rx_byte_o     (rx_byte),
    .distance_um   (distance_um),
    .offset_mv     (offset_mv),
    .stuck         (stuck),
    .face_down     (face_down),
    .clock_absent  (clock_absent),
    .divider_state (divider_state),
    .blanking_ps   (blanking_ps)
  );

  // Failure count and checks
  int failures = 0;
  int case_failures = 0;
  string case_name = "";

  function automatic void fail(input string message);
    failures++;
    case_failures++;
    $display("tb_logic: FAIL %s: %s", case_name, message);
  endfunction

  // Register bus
  task automatic bus_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk);
    bus_we    = 1'b1;
    bus_addr  = address;
    bus_wdata = data;
    @(negedge clk);
    bus_we    = 1'b0;
  endtask

  task automatic bus_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    bus_re   = 1'b1;
    bus_addr = address;
    @(negedge clk);
    bus_re   = 1'b0;
    data     = bus_rdata;
  endtask

  // Status fields
  logic       done, failed;
  logic [2:0] step, cause;
  logic [3:0] index;

  assign done   = status[15];
  assign failed = status[14];
  assign step   = status[13:11];
  assign cause  = status[10:8];
  assign index  = status[7:4];

  // Training monitor
  logic     training = 1'b0;
  int       clocks = 0;
  int       step_start [1:5];
  int       step_end [1:5];
  logic [2:0] step_seen = '0;
  int       trim_rx_edges = 0;
  int       levels_tried = 0;
  logic [3:0] last_level = '0;
  realtime  last_rx_edge = -1.0e9;

  always @(posedge rx_clk) begin
    last_rx_edge = $realtime;
    if (training && step == StepTrim) trim_rx_edges++;
  end

  always @(posedge clk) begin
    if (training) begin
      clocks++;
      if (step != step_seen && step >= StepTrim && step <= StepFraming) begin
        if (step_seen >= StepTrim && step_seen <= StepFraming) step_end[step_seen] = clocks;
        step_start[step] = clocks;
        step_seen = step;
      end

      // Trim runs with the transmitters quiet and every window held
      if (step == StepTrim && !done && !failed) begin
        assert (track_hold) else fail("track_hold low during trim");
        assert (far_idle || (far_level == 4'd0 && far_clock == 4'd0))
          else fail("a transmitter sends during trim");
      end

      // Count the data levels tried
      if (step == StepData && !done && !failed && tx_level != last_level) levels_tried++;
      last_level = tx_level;
    end
  end

  // The windows are released only once the forwarded clock runs
  always @(negedge track_hold) begin
    if (training) begin
      assert ($realtime - last_rx_edge < 100000.0)
        else fail("track_hold released with no forwarded clock");
    end
  end

  // Phase of every data edge after the last clock-lane edge, as a circular mean per lane
  localparam real Pi = 3.141592653589793;
  localparam int  GroupBCodes = 14;

  logic    eye_watch = 1'b0;
  realtime clock_edge_ps = 0.0;
  real     edge_cos [Lanes];
  real     edge_sin [Lanes];
  int      edge_count [Lanes];

  always @(cmp[8]) clock_edge_ps = $realtime;

  for (genvar lane = 0; lane < Lanes; lane++) begin : g_eye
    always @(cmp[lane]) begin
      real angle;
      if (eye_watch) begin
        angle = 2.0 * Pi * ($realtime - clock_edge_ps) / u_model.UI_PS;
        edge_cos[lane] += $cos(angle);
        edge_sin[lane] += $sin(angle);
        edge_count[lane]++;
      end
    end
  end

  // Smallest distance over the lanes between a code's sampling instant and the lane's data edges
  function automatic real sample_margin_ps(input int code);
    real worst, edge_ps, sample_ps, distance;
    int  position;
    worst = u_model.UI_PS;
    for (int lane = 0; lane < Lanes; lane++) begin
      position  = (lane < 4) ? lane : lane + 1;
      sample_ps = u_model.clock_path_ps(position % 2 ? code + GroupBCodes : code) + u_model.HOLD_PS;
      edge_ps   = $atan2(edge_sin[lane], edge_cos[lane]) * u_model.UI_PS / (2.0 * Pi);
      distance  = sample_ps - edge_ps;
      distance  = distance - u_model.UI_PS * $floor(distance / u_model.UI_PS);
      if (u_model.UI_PS - distance < distance) distance = u_model.UI_PS - distance;
      if (distance < worst) worst = distance;
    end
    return worst;
  endfunction

  // Start training and wait for done or fail within the word-clock limit
  int   end_clocks;
  logic ended;

  task automatic train_once(input int limit);
    logic [15:0] value;
    clocks        = 0;
    step_seen     = '0;
    trim_rx_edges = 0;
    levels_tried  = 0;
    last_level    = '0;
    for (int s = 1; s <= 5; s++) begin
      step_start[s] = -1;
      step_end[s]   = -1;
    end
    training = 1'b1;
    bus_write(AddrCtrl, 16'h000d);
    ended = 1'b0;
    while (!ended && clocks < limit) begin
      @(posedge clk);
      ended = (done || failed) && clocks > 2;
    end
    end_clocks = clocks;
    if (step_seen >= StepTrim && step_seen <= StepFraming) step_end[step_seen] = clocks;
    training = 1'b0;
    assert (ended) else fail($sformatf("training did not end within %0d word clocks", limit));
    bus_read(AddrStatus, value);
    assert (value == status) else fail($sformatf("status register %h against port %h", value, status));
    $display("tb_logic: %s: done %0d fail %0d step %0d cause %0d index %0d after %0d word clocks",
             case_name, done, failed, step, cause, index, end_clocks);
  endtask

  // Result of a training that must succeed
  task automatic expect_success();
    assert (done && !failed) else fail("training did not succeed");
    assert (end_clocks <= TrainLimit) else fail($sformatf("training took %0d word clocks", end_clocks));
  endtask

  // Result of a training that must fail with this step, cause and index
  task automatic expect_failure(input logic [2:0] want_step, input logic [2:0] want_cause,
                                input int want_index);
    assert (failed && !done) else fail("training did not fail");
    assert (step == want_step) else fail($sformatf("step %0d, expected %0d", step, want_step));
    assert (cause == want_cause) else fail($sformatf("cause %0d, expected %0d", cause, want_cause));
    if (want_index >= 0) begin
      assert (index == 4'(want_index)) else fail($sformatf("index %0d, expected %0d", index, want_index));
    end
    assert (end_clocks <= TrainLimit) else fail($sformatf("failure took %0d word clocks", end_clocks));
  endtask

  // PRBS through every lane after training, from the checkers
  task automatic expect_clean_prbs();
    logic [15:0] errors, words;
    repeat (120) @(posedge clk);
    for (int lane = 0; lane < Lanes; lane++) begin
      bus_read(AddrErrors + 6'(lane), errors);
      bus_read(AddrWords + 6'(lane), words);
      assert (errors == 16'd0 && words >= 16'd50)
        else fail($sformatf("lane %0d: %0d errors in %0d words after training", lane, errors, words));
    end
  endtask

  // Bench words on every lane after framing, in order and aligned across the lanes
  int user_checked;

  task automatic expect_user_words(input int count);
    logic [7:0] expected_index, lane_index;
    logic       first;
    int         bad;
    user_words = 1'b1;
    repeat (40) @(posedge clk);
    user_checked = 0;
    bad = 0;
    first = 1'b1;
    expected_index = '0;
    while (user_checked < count) begin
      @(posedge clk);
      if (u_logic.rx_valid[0]) begin
        lane_index = u_logic.corrected[0][15:8];
        if (!first) begin
          assert (lane_index == expected_index)
            else begin
              bad++;
              fail($sformatf("lane 0 word index %0d, expected %0d", lane_index, expected_index));
            end
        end
        for (int lane = 0; lane < Lanes; lane++) begin
          assert (u_logic.rx_valid[lane]) else begin
            bad++;
            fail($sformatf("lane %0d has no word beside lane 0", lane));
          end
          assert (u_logic.corrected[lane] == user_word(lane, lane_index)) else begin
            bad++;
            fail($sformatf("lane %0d received %h, expected %h", lane, u_logic.corrected[lane],
                           user_word(lane, lane_index)));
          end
        end
        first = 1'b0;
        expected_index = lane_index + 8'd1;
        user_checked++;
        if (bad > 20) break;
      end
    end
    user_words = 1'b0;
    $display("tb_logic: %s: %0d bench words checked on every lane, %0d mismatches", case_name, user_checked,
             bad);
  endtask

  // Trained trim of every comparator against its offset
  int trained [9];

  task automatic expect_trims();
    logic [15:0] value;
    real ideal;
    for (int comparator = 0; comparator < 9; comparator++) begin
      if (comparator < 8) bus_read(AddrTrimData + 6'(comparator), value);
      else                bus_read(AddrTrimClk, value);
      trained[comparator] = int'(value[4:0]);
      ideal = 16.0 - offset_mv[comparator] / u_model.TRIM_STEP_MV;
      $display("tb_logic: %s: comparator %0d offset %0.1f mV trim %0d, midpoint %0.2f", case_name, comparator,
               offset_mv[comparator], value[4:0], ideal);
      assert (value[4:0] == trim[comparator]) else fail($sformatf("comparator %0d trim register", comparator));
      assert ((real'(value[4:0]) - ideal) <= 1.0 && (ideal - real'(value[4:0])) <= 1.0)
        else fail($sformatf("comparator %0d trimmed to %0d, midpoint %0.2f", comparator, value[4:0], ideal));
    end
  endtask

  // Every data comparator holds both states at 0 V with its trim moved by shift
  task automatic expect_holds(input int shift);
    int moved [Lanes];
    int away [Lanes];
    real centre_mv;
    for (int lane = 0; lane < Lanes; lane++) begin
      moved[lane] = trained[lane] + shift;
      if (moved[lane] < 0)  moved[lane] = 0;
      if (moved[lane] > 31) moved[lane] = 31;
    end
    for (int lane = 0; lane < Lanes; lane++) bus_write(AddrTrimData + 6'(lane), 16'(moved[lane]));
    for (int state = 0; state < 2; state++) begin
      // Set the state with a run of equal bits, then stop every transmitter
      user_fill  = state ? 16'hffff : 16'h0000;
      fill_words = 1'b1;
      repeat (30) @(posedge clk);
      user_idle  = 1'b1;
      repeat (10) @(posedge clk);
      for (int lane = 0; lane < Lanes; lane++) away[lane] = 0;
      repeat (40) begin
        @(posedge clk);
        for (int lane = 0; lane < Lanes; lane++) if (cmp[lane] !== state[0]) away[lane]++;
      end
      for (int lane = 0; lane < Lanes; lane++) begin
        centre_mv = offset_mv[lane] + (moved[lane] - 16) * u_model.TRIM_STEP_MV;
        assert (away[lane] == 0)
          else fail($sformatf("lane %0d at trim %0d (%+0d), trip centre %0.1f mV: lost state %0d at 0 V in %0d of 40 clocks",
                              lane, moved[lane], shift, centre_mv, state, away[lane]));
      end
      user_idle  = 1'b0;
    end
    fill_words = 1'b0;
    $display("tb_logic: %s: both states checked at 0 V with every data trim moved by %+0d", case_name, shift);
  endtask

  // Reset both dies and set the slice for one case
  task automatic reset_dies();
    rst_n      = 1'b0;
    tx_rst_n   = 1'b0;
    user_words = 1'b0;
    user_idle  = 1'b0;
    fill_words = 1'b0;
    repeat (4) @(negedge clk);
    rst_n    = 1'b1;
    tx_rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  task automatic begin_case(input string name, input int number);
    case_name     = name;
    case_failures = 0;
    $display("tb_logic: case %0d %s", number, name);
    distance_um   = 43.0;
    face_down     = 1'b0;
    clock_absent  = 1'b0;
    blanking_ps   = 0.0;
    eye_shift_ps  = 0.0;
    divider_state = 3'((number * 5 + 3) % 8);
    for (int lane = 0; lane < Lanes; lane++) stuck[lane] = 2'd0;
    for (int comparator = 0; comparator < 9; comparator++) offset_mv[comparator] = 0.0;
    reset_dies();
  endtask

  task automatic end_case();
    $display("tb_logic: case %s: %s, %0d failures", case_name, case_failures ? "FAILED" : "passed",
             case_failures);
  endtask

  // Freeze the step timer once training reaches a step, so the step can only time out
  task automatic time_out_in(input logic [2:0] frozen_step);
    fork
      begin
        wait (training && step == frozen_step);
        force u_logic.u_train.timer_q = 12'd9;
        wait (!training || done || failed);
        release u_logic.u_train.timer_q;
      end
    join_none
    train_once(TrainLimit + 100);
    expect_failure(frozen_step, CauseTimeout, -1);
    if (step_start[frozen_step] >= 0) begin
      assert (step_end[frozen_step] - step_start[frozen_step] <= step_limit[frozen_step] + 4)
        else fail($sformatf("step %0d timed out after %0d word clocks, limit %0d", frozen_step,
                            step_end[frozen_step] - step_start[frozen_step], step_limit[frozen_step]));
    end
  endtask

  // Cases
  int   calibration_failure_flagged = -1;
  logic [15:0] register_value;
  int   first_case, last_case;

  task automatic run_case(input int number);
    unique case (number)
      CaseRange: begin
        begin_case("range", number);
        offset_mv[5] = 60.0;
        train_once(TrainLimit);
        bus_read(AddrTrimData + 6'd5, register_value);
        $display("tb_logic: %s: comparator 5 at +60 mV left at trim code %0d", case_name, register_value[4:0]);
        expect_failure(StepTrim, CauseRange, 5);
        calibration_failure_flagged = (failed && step == StepTrim && cause == CauseRange && index == 4'd5 &&
                                       end_clocks <= step_limit[StepTrim] + 4) ? 1 : 0;
        assert (calibration_failure_flagged == 1) else fail("the comparator beyond its range was not flagged in time");
      end

      CaseStuckLow, CaseStuckHigh: begin
        int lane;
        logic [1:0] mode;
        lane = (number == CaseStuckLow) ? 2 : 6;
        mode = (number == CaseStuckLow) ? 2'd1 : 2'd2;
        begin_case(number == CaseStuckLow ? "stuck_low" : "stuck_high", number);
        distance_um = (number == CaseStuckLow) ? 43.0 : 15.0;

        // Stick the lane once trim is over, so that it fails the data step at every level
        fork
          begin
            wait (training && step == StepClock);
            stuck[lane] = mode;
          end
        join_none
        train_once(TrainLimit + 100);
        bus_read(AddrShmooTried, register_value);
        $display("tb_logic: %s: %0d data levels tried at %0.0f um, shmoo levels %b", case_name, levels_tried,
                 distance_um, register_value);
        assert (levels_tried > 1) else fail("the data level never rose");
        expect_failure(StepData, CauseNoLevel, lane);
      end

      CaseClockAbsent: begin
        begin_case("clock_absent", number);
        clock_absent = 1'b1;
        train_once(TrainLimit + 100);
        expect_failure(StepClock, CauseNoClock, 8);
      end

      CaseTrimClockOff: begin
        begin_case("trim_clock_off", number);
        offset_mv = '{-25.0, -12.5, -4.0, 3.0, 9.5, 17.0, 24.0, 30.0, -18.0};
        train_once(TrainLimit);
        expect_success();
        assert (trim_rx_edges == 0) else fail($sformatf("%0d forwarded clock edges during trim", trim_rx_edges));
        expect_trims();
        expect_clean_prbs();
      end

      CaseTrimMargin: begin
        begin_case("trim_margin", number);
        offset_mv = '{7.0, -9.0, 14.0, -1.5, 20.0, -16.0, 1.0, -6.0, 4.0};
        train_once(TrainLimit);
        expect_success();
        expect_trims();
        expect_holds(2);
        expect_holds(-2);
      end

      CaseFaceDown: begin
        begin_case("face_down", number);
        face_down = 1'b1;
        train_once(TrainLimit);
        expect_success();
        for (int lane = 0; lane < Lanes; lane++) begin
          bus_read(AddrSlip + 6'(lane), register_value);
          assert (register_value[8]) else fail($sformatf("lane %0d polarity bit clear", lane));
        end
        expect_clean_prbs();
        expect_user_words(64);
      end

      CaseDivider0, CaseDivider1, CaseDivider2, CaseDivider3: begin
        int seed;
        seed = 1000 + number;
        begin_case($sformatf("divider_%0d", number - CaseDivider0), number);
        divider_state = 3'($random(seed) >>> 16);
        distance_um = (number % 2) ? 28.0 : 43.0;
        $display("tb_logic: %s: divider state %0d at %0.0f um", case_name, divider_state, distance_um);
        train_once(TrainLimit);
        expect_success();
        expect_clean_prbs();
        expect_user_words(64);
      end

      CaseTimeoutTrim, CaseTimeoutClock, CaseTimeoutData, CaseTimeoutCentre, CaseTimeoutFraming: begin
        logic [2:0] frozen;
        frozen = 3'(number - CaseTimeoutTrim + 1);
        begin_case($sformatf("timeout_step_%0d", frozen), number);
        time_out_in(frozen);
      end

      default: begin
        int  shift, best_code, code_distance;
        real margin_ps, best_ps;
        shift = number - CaseEye;
        begin_case($sformatf("eye_%0d", shift), number);
        distance_um = 15.0;
        eye_shift_ps = shift * u_model.UI_PS / Codes;
        train_once(TrainLimit);
        expect_success();

        // Find the code farthest from every lane's data edges while PRBS runs
        for (int lane = 0; lane < Lanes; lane++) begin
          edge_cos[lane]   = 0.0;
          edge_sin[lane]   = 0.0;
          edge_count[lane] = 0;
        end
        eye_watch = 1'b1;
        expect_clean_prbs();
        eye_watch = 1'b0;
        best_code = 0;
        best_ps   = -1.0;
        for (int code = 0; code < Codes; code++) begin
          if (sample_margin_ps(code) > best_ps) begin
            best_ps   = sample_margin_ps(code);
            best_code = code;
          end
        end
        margin_ps = sample_margin_ps(pi_code);
        $display("tb_logic: %s: eye moved %0.1f ps, trained code %0d is %0.1f ps from the nearest data edge, best code %0d %0.1f ps",
                 case_name, eye_shift_ps, pi_code, margin_ps, best_code, best_ps);
        for (int lane = 0; lane < Lanes; lane++) begin
          assert (edge_count[lane] > 100) else fail($sformatf("lane %0d: %0d data edges seen", lane, edge_count[lane]));
        end
        code_distance = (int'(pi_code) - best_code + Codes) % Codes;
        if (code_distance > Codes / 2) code_distance = Codes - code_distance;
        assert (code_distance <= 2 || margin_ps >= best_ps - 2.0 * u_model.UI_PS / Codes)
          else fail($sformatf("code %0d samples %0.1f ps from a data edge, code %0d %0.1f ps", pi_code, margin_ps,
                              best_code, best_ps));
      end

    endcase
    end_case();
  endtask

  initial begin
    if ($test$plusargs("list")) begin
      $display("cases = %0d", Cases);
      $finish;
    end
    first_case = 0;
    last_case  = Cases - 1;
    if ($value$plusargs("case=%d", first_case)) last_case = first_case;
    for (int number = first_case; number <= last_case; number++) run_case(number);
    $display("failures = %0d", failures);
    if (calibration_failure_flagged >= 0)
      $display("calibration_failure_flagged = %0d", calibration_failure_flagged);
    $finish;
  end

endmodule
