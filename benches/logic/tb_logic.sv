// Closed-loop training bench
`timescale 1ps/1fs

module tb_logic;

  import slice_pkg::*;

  localparam int  Sideband   = 16;
  localparam real WordPs     = 2000.0;
  localparam real TxPhasePs  = 730.0;
  localparam int  Codes      = 28;
  localparam int  Lanes      = 8;
  localparam int  Steps      = 6;
  localparam real HoldSigmas = 4.5;
  localparam real ClockGain43 = 30.0;

  // Control register bits above start
  localparam logic [15:0] CtrlStart     = 16'h0001;
  localparam logic [15:0] CtrlPrbs31    = 16'h0002;
  localparam logic [15:0] CtrlTxIdle    = 16'h0004;
  localparam logic [15:0] CtrlTrackHold = 16'h0008;
  localparam logic [15:0] CtrlClear     = 16'h0020;

  // Cases
  typedef enum int {
    CaseRange, CaseStuckLow, CaseStuckHigh, CaseClockAbsent, CaseTrimClockOff, CaseTrimMargin,
    CaseFaceDown, CaseFaceDown15, CaseDistance59, CaseDataFromLevel1, CaseClockPowerUp0, CaseClockPowerUp1,
    CaseDivider0, CaseDivider1, CaseDivider2, CaseDivider3,
    CaseTimeoutTrim, CaseTimeoutClock, CaseTimeoutRetrim, CaseTimeoutData, CaseTimeoutCentre, CaseTimeoutFraming,
    CaseFourEven, CaseQuarter0, CaseQuarter1, CaseQuarter2, CaseQuarter3, CaseWideEye, CaseMarginal,
    CaseDataFromLevel1At43, CaseEye
  } case_e;

  localparam int EyeCases    = Codes;
  localparam int CaseLongEye = CaseEye + EyeCases;
  localparam int Cases       = CaseLongEye + 1;

  // Clocks and resets of both dies
  logic clk = 1'b0;
  logic rst_n;
  logic tx_clk = 1'b0;
  logic tx_word_clk = 1'b0;
  logic tx_rst_n;

  always #(WordPs / 2) clk = ~clk;

  // Both transmit clocks from one process, the word clock toggling on every second rise of tx_clk
  initial begin
    int edges;
    edges = 0;
    #(TxPhasePs);
    forever begin
      tx_clk = ~tx_clk;
      if (tx_clk) begin
        if (edges % 2 == 0) tx_word_clk = ~tx_word_clk;
        edges++;
      end
      #(WordPs / 8);
    end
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
  logic [7:0][7:0]  rx_byte, model_byte;
  logic [4:0]       model_code;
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

  // Analog slice and its bench settings
  real        distance_um = 43.0;
  real        offset_mv [9];
  logic [1:0] stuck [8];
  logic       face_down = 1'b0;
  logic       clock_absent = 1'b0;
  logic       clock_power_up = 1'b0;
  logic [2:0] divider_state = 3'd0;
  real        blanking_ps = 0.0;
  real        eye_shift_ps = 0.0;
  real        clock_gain = 1.0;
  int         closed_below = 0;

  slice_model u_model (
    .tx_clk_i        (tx_clk),
    .tx_nibble_i     (tx_nibble),
    .tx_level_i      (far_level),
    .clk_level_i     (far_clock),
    .tx_idle_i       (far_idle),
    .trim_i          (trim),
    .track_hold_i    (track_hold),
    .pi_code_i       (model_code),
    .cmp_o           (cmp),
    .rx_clk_o        (rx_clk),
    .rx_byte_o       (model_byte),
    .distance_um     (distance_um),
    .offset_mv       (offset_mv),
    .stuck           (stuck),
    .face_down       (face_down),
    .clock_absent    (clock_absent),
    .clock_power_up  (clock_power_up),
    .divider_state   (divider_state),
    .blanking_ps     (blanking_ps),
    .eye_shift_ps    (eye_shift_ps),
    .clock_gain      (clock_gain),
    .closed_below    (closed_below)
  );

  // Eye set by the bench: a code inside eye_mask reaches the model as the open code, where the model's own
  // eye is, and any other code as the code half a UI away, where both groups' windows miss their lobes
  logic [27:0] eye_mask = '0;
  int          open_code = 0;

  always_comb begin
    if (eye_mask == 28'd0)   model_code = pi_code;
    else if (eye_mask[pi_code]) model_code = 5'(open_code);
    else                     model_code = 5'((open_code + Codes / 2) % Codes);
  end

  // Marginal lane: one bit in about every fourth byte flipped while the far die's data level is below
  // marginal_below, so the lane still toggles but errs
  int          marginal_lane = -1;
  int          marginal_below = 0;
  logic [7:0]  flip_byte = '0;
  logic [15:0] flip_state = 16'hace1;

  always @(negedge rx_clk) begin
    flip_state = {flip_state[14:0], flip_state[15] ^ flip_state[13] ^ flip_state[12] ^ flip_state[10]};
    flip_byte  = (marginal_lane >= 0 && int'(far_level) < marginal_below && flip_state[1:0] == 2'd0)
                 ? 8'(1) << flip_state[4:2] : 8'd0;
  end

  for (genvar lane = 0; lane < Lanes; lane++) begin : g_marginal
    assign rx_byte[lane] = model_byte[lane] ^ ((lane == marginal_lane) ? flip_byte : 8'd0);
  end

  // Failure count and checks
  int    failures = 0;
  int    case_failures = 0;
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
  logic       training = 1'b0;
  int         clocks = 0;
  int         step_start [1:Steps];
  int         step_end [1:Steps];
  logic [2:0] step_seen = '0;
  int         trim_rx_edges = 0;
  int         levels_tried = 0;
  int         first_data_level = 0;
  int         retrim_data_launches = 0;
  int         retrim_launches_at = 0;
  logic [3:0] last_level = '0;
  realtime    last_rx_edge = -1.0e9;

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
        if (step == StepRetrim) retrim_launches_at = u_model.data_launches;
      end

      // Trim runs with the transmitters quiet and every window held
      if (step == StepTrim && !done && !failed) begin
        if (!track_hold) fail("track_hold low during trim");
        if (!(far_idle || (far_level == 4'd0 && far_clock == 4'd0))) fail("a transmitter sends during trim");
      end

      // Retrim runs with the windows clocked and no data lobe once the sideband has carried the step
      if (step == StepRetrim && !done && !failed) begin
        if (track_hold) fail("track_hold high during retrim");
        if (clocks - step_start[StepRetrim] > Sideband + 4 && u_model.data_launches != retrim_launches_at) begin
          retrim_data_launches += u_model.data_launches - retrim_launches_at;
          retrim_launches_at = u_model.data_launches;
        end else if (clocks - step_start[StepRetrim] <= Sideband + 4) begin
          retrim_launches_at = u_model.data_launches;
        end
      end

      // Count the data levels tried
      if (step == StepData && !done && !failed && tx_level != last_level) begin
        if (levels_tried == 0) first_data_level = tx_level;
        levels_tried++;
      end
      last_level = tx_level;
    end
  end

  // Trace the training in mission mode
  logic       trace = 1'b0;
  logic [2:0] traced_step = '0;
  logic [3:0] traced_level = '0, traced_clock_level = '0;
  logic [4:0] traced_code = '0;
  logic [7:0] traced_mask = '0;

  // Read on the falling edge, after the logic's registers and the monitor's count have settled
  always @(negedge clk) begin
    if (trace && training) begin
      if (step != traced_step || tx_level != traced_level || clk_level != traced_clock_level || pi_code != traced_code)
        $display("tb_logic: trace: clock %0d step %0d level %0d clock level %0d code %0d", clocks, step, tx_level,
                 clk_level, pi_code);
      // A count ends on the next clock, so its code and trim shift are read before they move on
      if (u_logic.u_train.measure_done && !u_logic.u_train.no_words && !failed)
        $display("tb_logic: verdict: clock %0d step %0d level %0d code %0d trim %0s %0s", clocks, step, tx_level,
                 pi_code, (u_logic.u_train.margin_q == 2'd1) ? "+2" : (u_logic.u_train.margin_q == 2'd2) ? "-2" : "0",
                 u_logic.u_train.measured_pass ? "pass" : "fail");
      if (u_logic.u_train.mask_q != traced_mask)
        $display("tb_logic: masked: clock %0d lanes %b", clocks, u_logic.u_train.mask_q);
      traced_mask        = u_logic.u_train.mask_q;
      traced_step        = step;
      traced_level       = tx_level;
      traced_clock_level = clk_level;
      traced_code        = pi_code;
    end
  end

  // The windows are released only once the forwarded clock runs
  always @(negedge track_hold) begin
    if (training && $realtime - last_rx_edge >= 100000.0) fail("track_hold released with no forwarded clock");
  end

  // Bench processes that act once training reaches a step: stick a lane, or stall the step by freezing
  // the training's timer and the trim search's settling timer, so that only the step's limit can end it
  int         stick_lane = -1;
  logic [1:0] stick_mode = 2'd0;
  logic [2:0] frozen_step = '0;
  logic       frozen = 1'b0;

  always @(posedge clk) begin
    if (training && stick_lane >= 0 && step == StepClock) stuck[stick_lane] = stick_mode;
    if (training && frozen_step != 3'd0 && step == frozen_step && !done && !failed) begin
      if (!frozen) begin
        force u_logic.u_train.timer_q = 9;
        force u_logic.u_offset_trim.timer_q = 1;
      end
      frozen = 1'b1;
    end else if (frozen && (!training || done || failed)) begin
      release u_logic.u_train.timer_q;
      release u_logic.u_offset_trim.timer_q;
      frozen = 1'b0;
    end
  end

  // Shmoo rows read over the bus while training records them, as a user reads them
  logic        polling = 1'b0, poll_busy = 1'b0;
  int          rows_read = 0, rows_missed = 0;
  logic [27:0] last_row = '0;
  logic [3:0]  last_row_level = '0;
  logic        last_row_centre = 1'b0;

  task automatic poll_rows();
    logic [15:0] count, low, high;
    poll_busy = 1'b1;
    bus_read(AddrShmooCount, count);
    if (int'(count[4:0]) > rows_read) begin
      rows_missed += int'(count[4:0]) - rows_read - 1;
      rows_read = int'(count[4:0]);
      bus_read(AddrShmooLow, low);
      bus_read(AddrShmooHigh, high);
      last_row        = {high[11:0], low};
      last_row_level  = high[15:12];
      last_row_centre = count[15];
      if (trace)
        $display("tb_logic: shmoo: clock %0d row %0d level %0d centre %0d codes %b", clocks, rows_read, last_row_level,
                 last_row_centre, last_row);
    end
    poll_busy = 1'b0;
  endtask

  initial forever begin
    @(negedge clk);
    if (polling) poll_rows();
  end

  // Start training and wait for done or fail within the word-clock limit
  int   end_clocks;
  logic ended;
  logic [15:0] ctrl_start = CtrlStart | CtrlTxIdle | CtrlTrackHold;

  task automatic train_once(input int limit);
    logic [15:0] value;
    clocks        = 0;
    step_seen     = '0;
    trim_rx_edges = 0;
    levels_tried  = 0;
    last_level    = '0;
    for (int s = 1; s <= Steps; s++) begin
      step_start[s] = -1;
      step_end[s]   = -1;
    end
    training = 1'b1;
    bus_write(AddrCtrl, ctrl_start);
    rows_read   = 0;
    rows_missed = 0;
    polling     = 1'b1;
    ended = 1'b0;
    while (!ended && clocks < limit) begin
      @(posedge clk);
      ended = (done || failed) && clocks > 2;
    end
    end_clocks = clocks;
    if (step_seen >= StepTrim && step_seen <= StepFraming) step_end[step_seen] = clocks;
    training = 1'b0;
    polling  = 1'b0;
    while (poll_busy) @(negedge clk);
    poll_rows();
    if (!ended) fail($sformatf("training did not end within %0d word clocks", limit));
    if (rows_missed != 0) fail($sformatf("%0d of %0d shmoo rows missed over the bus", rows_missed, rows_read));
    bus_read(AddrStatus, value);
    if (value != status) fail($sformatf("status register %h against port %h", value, status));
    $display("tb_logic: %s: done %0d fail %0d step %0d cause %0d index %0d after %0d word clocks", case_name, done,
             failed, step, cause, index, end_clocks);
    $display("tb_logic: %s: clock level %0d, data level %0d, code %0d, data levels tried %0d from %0d", case_name,
             clk_level, tx_level, pi_code, levels_tried, first_data_level);
    $display("tb_logic: %s: word clocks of each step: %0d, %0d, %0d, %0d, %0d, %0d", case_name, step_clocks(1),
             step_clocks(2), step_clocks(3), step_clocks(4), step_clocks(5), step_clocks(6));
  endtask

  function automatic int step_clocks(input int number);
    return (step_start[number] < 0) ? 0 : step_end[number] - step_start[number];
  endfunction

  // Causes that the tables give for a miss, printed beside the failed check
  function automatic void cause_line(input string message);
    $display("tb_logic: CAUSE %s: %s", case_name, message);
  endfunction

  // A data level's first lobe against the sensitivity with every trim moved by two steps, and what its own
  // second lobe leaves in the front end once blanking is over
  function automatic void explain_level(input int level);
    real first_mv, sensitivity_mv, margin_mv;
    first_mv       = u_model.first_q[level];
    sensitivity_mv = u_model.sensitivity_q[level];
    margin_mv      = first_mv - sensitivity_mv - 2.0 * u_model.TRIM_STEP_MV;
    cause_line($sformatf("level %0d at %0.0f um: first lobe %0.1f mV against a sensitivity of %0.1f mV (%0.2f times), %0.1f mV or %0.1f sigma left with the trims moved by two steps",
                         level, distance_um, first_mv, sensitivity_mv, first_mv / sensitivity_mv, margin_mv,
                         margin_mv / u_model.NOISE_MV));
    cause_line($sformatf("level %0d at %0.0f um: its own second lobe leaves %0.1f mV in the front end %0.1f ps after the lobe starts, against %0.2f mV of hysteresis and %0.1f ps of blanking",
                         level, distance_um, u_model.undershoot_q[level] * first_mv, u_model.undershoot_ps_q[level],
                         u_model.HYSTERESIS_MV, (blanking_ps > 0.0) ? blanking_ps : u_model.BLANKING_PS));
  endfunction

  // Result of a training that must succeed
  function automatic logic expect_success();
    if (!(done && !failed)) begin
      fail($sformatf("training did not succeed (step %0d cause %0d index %0d)", step, cause, index));
      if (step == StepData && cause == CauseNoLevel) explain_level(15);
      return 1'b0;
    end
    if (end_clocks > TrainLimit) fail($sformatf("training took %0d word clocks", end_clocks));
    return 1'b1;
  endfunction

  // Result of a training that must fail with this step, cause and index
  task automatic expect_failure(input logic [2:0] want_step, input logic [2:0] want_cause, input int want_index);
    if (!(failed && !done)) fail("training did not fail");
    if (step != want_step) fail($sformatf("step %0d, expected %0d", step, want_step));
    if (cause != want_cause) fail($sformatf("cause %0d, expected %0d", cause, want_cause));
    if (want_index >= 0 && index != 4'(want_index)) fail($sformatf("index %0d, expected %0d", index, want_index));
    if (end_clocks > TrainLimit) fail($sformatf("failure took %0d word clocks", end_clocks));
  endtask

  // PRBS through every lane after training, from the checkers
  task automatic expect_clean_prbs();
    logic [15:0] errors, words;
    repeat (120) @(posedge clk);
    for (int lane = 0; lane < Lanes; lane++) begin
      bus_read(AddrErrors + 6'(lane), errors);
      bus_read(AddrWords + 6'(lane), words);
      if (!(errors == 16'd0 && words >= 16'd50))
        fail($sformatf("lane %0d: %0d errors in %0d words after training", lane, errors, words));
    end
  endtask

  // Bench words on every lane after framing, in order and aligned across the lanes
  task automatic expect_user_words(input int count);
    logic [7:0] expected_index, lane_index;
    logic       first;
    int         bad, checked;
    user_words = 1'b1;
    repeat (40) @(posedge clk);
    checked = 0;
    bad = 0;
    first = 1'b1;
    expected_index = '0;
    while (checked < count && bad <= 8) begin
      @(posedge clk);
      if (u_logic.rx_valid) begin
        lane_index = u_logic.corrected[0][15:8];
        if (!first && lane_index != expected_index) begin
          bad++;
          fail($sformatf("lane 0 word index %0d, expected %0d", lane_index, expected_index));
        end
        for (int lane = 0; lane < Lanes; lane++) begin
          if (!u_logic.rx_valid) begin
            bad++;
            fail($sformatf("lane %0d has no word beside lane 0", lane));
          end else if (u_logic.corrected[lane] != user_word(lane, lane_index)) begin
            bad++;
            fail($sformatf("lane %0d received %h, expected %h", lane, u_logic.corrected[lane],
                           user_word(lane, lane_index)));
          end
        end
        first = 1'b0;
        expected_index = lane_index + 8'd1;
        checked++;
      end
    end
    user_words = 1'b0;
    $display("tb_logic: %s: %0d bench words checked on every lane, %0d mismatches", case_name, checked, bad);
  endtask

  // Trained trim of every comparator against its offset
  int trained [9];

  task automatic expect_trims();
    logic [15:0] value;
    real ideal, code;
    for (int comparator = 0; comparator < 9; comparator++) begin
      if (comparator < 8) bus_read(AddrTrimData + 6'(comparator), value);
      else                bus_read(AddrTrimClk, value);
      trained[comparator] = value[4:0];
      code = trained[comparator];
      ideal = 16.0 - offset_mv[comparator] / u_model.TRIM_STEP_MV;
      $display("tb_logic: %s: comparator %0d offset %0.1f mV trim %0d, midpoint %0.2f", case_name, comparator,
               offset_mv[comparator], trained[comparator], ideal);
      if (value[4:0] != trim[comparator]) fail($sformatf("comparator %0d trim register", comparator));
      if (code - ideal > 1.0 || ideal - code > 1.0) begin
        fail($sformatf("comparator %0d trimmed to %0d, midpoint %0.2f", comparator, trained[comparator], ideal));
        cause_line($sformatf("comparator %0d: noise of %0.2f mV is %0.2f trim steps, and each trip code the search reads moves by a code with it",
                             comparator, u_model.NOISE_MV, u_model.NOISE_MV / u_model.TRIM_STEP_MV));
      end
    end
  endtask

  // Every data comparator holds both states at 0 V with its trim moved by a shift: the noise-free trip
  // points at the moved code must lie 4.5 sigma of noise beyond 0 V on both sides
  task automatic expect_holds(input int shift);
    int  moved, misses;
    real centre_mv, up_mv, down_mv, need_mv, rule_mv;
    need_mv = HoldSigmas * u_model.NOISE_MV;
    misses  = case_failures;
    for (int lane = 0; lane < Lanes; lane++) begin
      moved = trained[lane] + shift;
      if (moved < 0)  moved = 0;
      if (moved > 31) moved = 31;
      centre_mv = u_model.trip_centre_at(lane, moved);
      up_mv     = centre_mv + u_model.TRIP_UP_MV;
      down_mv   = centre_mv + u_model.TRIP_DOWN_MV;
      $display("tb_logic: %s: lane %0d at trim %0d (shift %0d): trip points %0.2f and %0.2f mV, %0.2f mV needed",
               case_name, lane, moved, shift, up_mv, down_mv, need_mv);
      if (up_mv < need_mv)
        fail($sformatf("lane %0d at trim %0d (shift %0d) can't hold low at 0 V: trip-up point %0.2f mV against %0.1f sigma of noise, %0.2f mV (hysteresis %0.2f mV)",
                       lane, moved, shift, up_mv, HoldSigmas, need_mv, u_model.HYSTERESIS_MV));
      if (-down_mv < need_mv)
        fail($sformatf("lane %0d at trim %0d (shift %0d) can't hold high at 0 V: trip-down point %0.2f mV against %0.1f sigma of noise, %0.2f mV (hysteresis %0.2f mV)",
                       lane, moved, shift, down_mv, HoldSigmas, need_mv, u_model.HYSTERESIS_MV));
    end

    // The training hold rule with no residual at all
    rule_mv = 2.0 * u_model.TRIM_STEP_MV + need_mv;
    if (case_failures != misses)
      cause_line($sformatf("shift %0d: the training hold rule asks for %0.2f mV (two trim steps and %0.1f sigma) before any residual, against %0.2f mV of hysteresis, so a trim more than %0.2f mV (%0.2f step) from its midpoint can't hold",
                           shift, rule_mv, HoldSigmas, u_model.HYSTERESIS_MV, u_model.HYSTERESIS_MV - rule_mv,
                           (u_model.HYSTERESIS_MV - rule_mv) / u_model.TRIM_STEP_MV));
  endtask

  // Clock comparator locked to the first lobe while data runs
  task automatic expect_first_lobe_clock();
    int trips;
    trips = u_model.clock_second_lobe_trips;
    repeat (120) @(posedge clk);
    if (u_model.clock_second_lobe_trips != trips) begin
      fail($sformatf("the clock comparator tripped on %0d second lobes in 120 word clocks",
                     u_model.clock_second_lobe_trips - trips));
      cause_line($sformatf("clock level %0d: its own second lobe leaves %0.1f mV in the front end %0.1f ps after the lobe starts, after %0.1f ps of blanking, against %0.2f mV of hysteresis",
                           clk_level, u_model.undershoot_q[clk_level] * u_model.first_q[clk_level],
                           u_model.undershoot_ps_q[clk_level], (blanking_ps > 0.0) ? blanking_ps : u_model.BLANKING_PS, u_model.HYSTERESIS_MV));
    end
  endtask

  // Reset both dies and set the slice for one case. Each reset rises before it falls, so that asserting
  // it is an edge for every asynchronous reset in both simulators, where variables start at 0 or unknown.
  task automatic reset_dies();
    rst_n      = 1'b1;
    tx_rst_n   = 1'b1;
    #1;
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

  // Codes from a first code on, modulo 28
  function automatic logic [27:0] code_span(input int first, input int count);
    logic [27:0] mask;
    mask = '0;
    for (int k = 0; k < count; k++) mask[(first + k) % Codes] = 1'b1;
    return mask;
  endfunction

  // Code that the centre step picks from a row: five codes above the lower end of its longest run, modulo 28,
  // or the middle of a run shorter than ten codes, or code 14 when every code passes
  function automatic int centre_rule(input logic [27:0] row);
    int best, best_low, length;
    if (row == {28{1'b1}}) return Codes / 2;
    best = 0;
    best_low = 0;
    for (int low = 0; low < Codes; low++) begin
      if (!row[low] || row[(low + Codes - 1) % Codes]) continue;
      length = 0;
      while (length < Codes && row[(low + length) % Codes]) length++;
      if (length > best) begin
        best = length;
        best_low = low;
      end
    end
    return (best_low + ((best >= 10) ? 5 : best / 2)) % Codes;
  endfunction

  // Shortest distance between two codes, modulo 28
  function automatic int code_distance(input int first, input int second);
    int distance;
    distance = ((first - second) % Codes + Codes) % Codes;
    return (distance > Codes / 2) ? Codes - distance : distance;
  endfunction

  // Trained code against the centre rule applied to a scanned row, empty when it holds. A code above 27
  // is refused even where it samples the same phase as a code of the row one UI later, because the
  // centre step scans codes 0 to 27 only.
  function automatic string centre_verdict(input int trained, input logic [27:0] row);
    int want;
    if (row == '0) return "no code passes on every lane in the scan";
    want = centre_rule(row);
    if (trained < 0 || trained >= Codes) return $sformatf("code %0d lies outside codes 0 to %0d", trained, Codes - 1);
    if (code_distance(trained, want) > 1)
      return $sformatf("code %0d, the centre rule gives %0d on the scanned codes %b", trained, want, row);
    return "";
  endfunction

  // Eye scan over the bus after training, at the trained level and trims, with the training's own flush.
  // A code is left on an error read after 8 words, as the centre step leaves it on its first error, and
  // passes with no error once at least twice the training's 16 words are in.
  localparam int ScanWords   = 32;
  localparam int EarlyClocks = 8;
  localparam int WordPolls   = 20;
  localparam int ScanClocks  = EarlyClocks + Lanes + 1 + 2 * WordPolls;

  logic [15:0] scan_control = '0;

  function automatic logic scan_passes(input int words, input logic [7:0] erred);
    return words >= ScanWords && erred == 8'd0;
  endfunction

  // Move the code over the bus, then clear the counts once the receive path holds only the new code
  task automatic set_code(input int code);
    bus_write(AddrPiCode, 16'(code));
    repeat ((scan_control & CtrlPrbs31) != 16'd0 ? 11 : 9) @(posedge clk);
    bus_write(AddrCtrl, scan_control | CtrlClear);
  endtask

  // Read the error count of every lane, one register a clock
  task automatic read_errors(output logic [7:0] erred);
    @(negedge clk);
    bus_re = 1'b1;
    for (int lane = 0; lane < Lanes; lane++) begin
      bus_addr = AddrErrors + 6'(lane);
      @(negedge clk);
      erred[lane] = (bus_rdata != 16'd0);
    end
    bus_re = 1'b0;
  endtask

  task automatic scan_eye(output logic [27:0] row);
    logic [15:0] trained_code, words;
    logic [7:0]  erred;
    bus_read(AddrPiCode, trained_code);
    bus_read(AddrCtrl, scan_control);
    row = '0;
    for (int code = 0; code < Codes; code++) begin
      set_code(code);
      repeat (EarlyClocks) @(posedge clk);
      read_errors(erred);
      words = '0;

      // Poll the word count, since words can pause for a few clocks after a code change
      if (erred == 8'd0) begin
        for (int poll = 0; poll < WordPolls && int'(words) < ScanWords; poll++) bus_read(AddrWords, words);
        read_errors(erred);
        if (int'(words) < ScanWords)
          fail($sformatf("scan code %0d: %0d words in %0d word clocks, %0d needed", code, words, ScanClocks,
                         ScanWords));
      end
      row[code] = scan_passes(int'(words), erred);
      if (words == '0) $display("tb_logic: %s: scan code %0d: lanes in error %b after %0d word clocks", case_name,
                                code, erred, EarlyClocks);
      else             $display("tb_logic: %s: scan code %0d: %0d words, lanes in error %b", case_name, code, words,
                                erred);
    end
    set_code(int'(trained_code[4:0]));
  endtask

  // Eye that the model presents at the trained level, the centre rule on it, and PRBS at the trained code
  task automatic judge_eye();
    logic [27:0] row;
    int          trained;
    string       verdict;
    trained = int'(pi_code);
    scan_eye(row);
    $display("tb_logic: %s: level %0d, centre row %b, scan %b, trained code %0d, centre rule on the scan %0d",
             case_name, tx_level, last_row, row, trained, (row == '0) ? -1 : centre_rule(row));
    verdict = centre_verdict(trained, row);
    if (verdict != "") fail(verdict);
    if (int'(pi_code) != trained) fail($sformatf("code %0d after the scan, trained %0d", pi_code, trained));
    expect_clean_prbs();
  endtask

  // Known answers of the centre rule and of the judge, run alone with +judge_test
  task automatic expect_rule(input logic [27:0] row, input int want, input string what);
    if (centre_rule(row) != want)
      fail($sformatf("centre rule on %s gives %0d, expected %0d", what, centre_rule(row), want));
  endtask

  task automatic expect_verdict(input int trained, input logic [27:0] row, input logic holds, input string what);
    string verdict;
    verdict = centre_verdict(trained, row);
    if (verdict == "") $display("tb_logic: judge: code %0d on %s holds", trained, what);
    else               $display("tb_logic: judge: code %0d on %s: %s", trained, what, verdict);
    if ((verdict == "") != holds) fail($sformatf("code %0d on %s %0s", trained, what, holds ? "refused" : "accepted"));
  endtask

  task automatic test_judge();
    logic [27:0] ten, long, wrapped;
    case_name = "judge";
    $display("tb_logic: case 0 judge");
    ten     = code_span(20, 10);
    long    = code_span(24, 16);
    wrapped = code_span(23, 10);

    // Check the rule on single runs
    expect_rule(ten, 25, "ten codes from 20");
    expect_rule(long, 1, "sixteen codes from 24");
    expect_rule(wrapped, 0, "ten codes from 23");
    expect_rule(code_span(10, 7), 13, "seven codes from 10");
    expect_rule(code_span(10, 8), 14, "eight codes from 10");
    expect_rule(code_span(25, 9), 1, "nine codes from 25");
    expect_rule({Codes{1'b1}}, 14, "every code");

    // Check that the longest run wins in either order, the run across code 0 too
    expect_rule(code_span(0, 4) | code_span(10, 12), 15, "four codes from 0 and twelve from 10");
    expect_rule(code_span(0, 12) | code_span(20, 4), 5, "twelve codes from 0 and four from 20");
    expect_rule(code_span(26, 6) | code_span(10, 4), 1, "six codes from 26 and four from 10");
    expect_rule(code_span(10, 8) | code_span(26, 4), 14, "eight codes from 10 and four from 26");

    // Check the judge within one code, across code 0, and against wrong rules
    expect_verdict(25, ten, 1'b1, "ten codes from 20");
    expect_verdict(24, ten, 1'b1, "ten codes from 20");
    expect_verdict(26, ten, 1'b1, "ten codes from 20");
    expect_verdict(23, ten, 1'b0, "ten codes from 20");
    expect_verdict(27, ten, 1'b0, "ten codes from 20");
    expect_verdict(27, wrapped, 1'b1, "ten codes from 23");
    expect_verdict(1, wrapped, 1'b1, "ten codes from 23");
    expect_verdict(2, wrapped, 1'b0, "ten codes from 23");
    expect_verdict(1, long, 1'b1, "sixteen codes from 24");
    expect_verdict(4, long, 1'b0, "sixteen codes from 24");
    expect_verdict(29, long, 1'b0, "sixteen codes from 24");
    expect_verdict(28, wrapped, 1'b0, "ten codes from 23");
    expect_verdict(14, '0, 1'b0, "no code");

    // Check the verdict of one scanned code
    if (!scan_passes(ScanWords, 8'h00)) fail("a clean code with enough words refused");
    if (scan_passes(ScanWords - 1, 8'h00)) fail("a code one word short accepted");
    if (scan_passes(0, 8'h00)) fail("a code with no words accepted");
    if (scan_passes(2 * ScanWords, 8'h01)) fail("a code with lane 0 in error accepted");
    if (scan_passes(2 * ScanWords, 8'h80)) fail("a code with lane 7 in error accepted");
    $display("tb_logic: case judge: %s, %0d failures", case_failures ? "FAILED" : "passed", case_failures);
  endtask

  // One training on the model's own eye, whose code the cases with a bench eye take as the open code
  task automatic calibrate();
    logic [27:0] mask;
    mask = eye_mask;
    eye_mask = '0;
    train_once(TrainLimit);
    if (done && !failed) begin
      open_code = int'(pi_code);
    end else begin
      open_code = u_model.CENTRE_CODE;
      fail($sformatf("the training on the model's own eye did not succeed (step %0d cause %0d), so code %0d is taken",
                     step, cause, open_code));
    end
    $display("tb_logic: %s: the model's own eye trains at level %0d, code %0d", case_name, tx_level, open_code);
    eye_mask = mask;
  endtask

  // Last shmoo row over the bus: the centre scan at the trained level, equal to the codes that the bench opened
  task automatic expect_centre_row(input logic [27:0] mask);
    if (!last_row_centre || last_row_level != tx_level)
      fail($sformatf("the last shmoo row is %0s at level %0d, not the centre scan at level %0d",
                     last_row_centre ? "a centre row" : "a data row", last_row_level, tx_level));
    else if (last_row != mask)
      fail($sformatf("centre row %b against the open codes %b", last_row, mask));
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
    clock_gain    = 1.0;
    closed_below  = 0;
    stick_lane    = -1;
    frozen_step   = '0;
    divider_state = 3'((number * 5 + 3) % 8);
    eye_mask      = '0;
    open_code     = 0;
    marginal_lane = -1;
    marginal_below = 0;
    for (int lane = 0; lane < Lanes; lane++) stuck[lane] = 2'd0;
    for (int comparator = 0; comparator < 9; comparator++) offset_mv[comparator] = 0.0;
  endtask

  task automatic end_case();
    $display("tb_logic: case %s: %s, %0d failures", case_name, case_failures ? "FAILED" : "passed", case_failures);
  endtask

  // Cases
  int          calibration_failure_flagged = -1;
  logic [15:0] register_value;

  task automatic set_case(input int number);
    unique case (number)
      CaseRange: begin
        begin_case("range", number);
        offset_mv[5] = 60.0;
      end
      CaseStuckLow: begin
        begin_case("stuck_low", number);
        stick_lane = 2;
        stick_mode = 2'd1;
      end
      CaseStuckHigh: begin
        begin_case("stuck_high", number);
        distance_um = 15.0;
        stick_lane  = 6;
        stick_mode  = 2'd2;
      end
      CaseClockAbsent: begin
        begin_case("clock_absent", number);
        clock_absent = 1'b1;
      end
      CaseTrimClockOff: begin
        begin_case("trim_clock_off", number);
        offset_mv = '{-25.0, -12.5, -4.0, 3.0, 9.5, 17.0, 24.0, 30.0, -18.0};
      end
      CaseTrimMargin: begin
        begin_case("trim_margin", number);
        offset_mv = '{7.0, -9.0, 14.0, -1.5, 20.0, -16.0, 1.0, -6.0, 4.0};
      end
      CaseFaceDown, CaseFaceDown15: begin
        begin_case(number == CaseFaceDown ? "face_down" : "face_down_15um", number);
        face_down = 1'b1;
        if (number == CaseFaceDown15) distance_um = 15.0;
      end
      CaseDistance59: begin
        begin_case("distance_59um", number);
        distance_um = 59.0;
      end
      CaseDataFromLevel1: begin
        // A stronger clock lane passes at level 1, so the data step starts at level 1, and the lanes
        // stay closed below level 15
        begin_case("data_from_level_1", number);
        distance_um  = 15.0;
        clock_gain   = 4.0;
        closed_below = 15;
      end
      CaseClockPowerUp0, CaseClockPowerUp1: begin
        begin_case($sformatf("clock_power_up_%0d", number - CaseClockPowerUp0), number);
        clock_power_up = (number == CaseClockPowerUp1);
      end
      CaseDivider0, CaseDivider1, CaseDivider2, CaseDivider3: begin
        int seed;
        seed = 1000 + number;
        begin_case($sformatf("divider_%0d", number - CaseDivider0), number);
        divider_state = 3'($random(seed) >>> 16);
        distance_um = (number % 2) ? 28.0 : 43.0;
      end
      CaseTimeoutTrim, CaseTimeoutClock, CaseTimeoutRetrim, CaseTimeoutData, CaseTimeoutCentre, CaseTimeoutFraming:
      begin
        begin_case($sformatf("timeout_step_%0d", number - CaseTimeoutTrim + 1), number);
        frozen_step = 3'(number - CaseTimeoutTrim + 1);
      end
      CaseFourEven: begin
        begin_case("four_even_codes", number);
        distance_um = 28.0;
        eye_mask    = code_span(10, 7);
      end
      CaseQuarter0, CaseQuarter1, CaseQuarter2, CaseQuarter3: begin
        begin_case($sformatf("quarter_%0d", number - CaseQuarter0), number);
        distance_um = 28.0;
        eye_mask    = code_span((7 * (number - CaseQuarter0) + Codes - 4) % Codes, 9);
      end
      CaseWideEye: begin
        begin_case("wide_eye", number);
        distance_um = 28.0;
        eye_mask    = code_span(0, Codes);
      end
      CaseLongEye: begin
        // Sixteen codes across code 0 tell the centre rule from the middle of the run and from a sum that
        // is not taken modulo 28
        begin_case("long_eye", number);
        distance_um = 28.0;
        eye_mask    = code_span(24, 16);
      end
      CaseMarginal: begin
        begin_case("marginal_lane", number);
        distance_um = 28.0;
      end
      CaseDataFromLevel1At43: begin
        // The clock lane passes at level 1 with this gain at 43 um, and the data lanes stay closed below 15
        begin_case("data_from_level_1_43um", number);
        clock_gain   = ClockGain43;
        closed_below = 15;
      end
      default: begin
        begin_case($sformatf("eye_%0d", number - CaseEye), number);
        distance_um  = 15.0;
        eye_shift_ps = (number - CaseEye) * u_model.UI_PS / Codes;
      end
    endcase
  endtask

  task automatic run_case(input int number);
    set_case(number);
    reset_dies();
    trace = $test$plusargs("trace");
    $display("tb_logic: %s: %0.0f um, clock comparator powers up at %0d", case_name, distance_um, clock_power_up);
    unique case (number)
      CaseRange: begin
        train_once(TrainLimit);
        bus_read(AddrTrimData + 6'd5, register_value);
        $display("tb_logic: %s: comparator 5 at +60 mV left at trim code %0d", case_name, register_value[4:0]);
        expect_failure(StepTrim, CauseRange, 5);
        calibration_failure_flagged = (failed && step == StepTrim && cause == CauseRange && index == 4'd5 &&
                                       end_clocks <= step_limit(StepTrim) + 4) ? 1 : 0;
        if (calibration_failure_flagged != 1) fail("the comparator beyond its range was not flagged in time");
      end

      CaseStuckLow, CaseStuckHigh: begin
        train_once(TrainLimit + 100);
        bus_read(AddrShmooTried, register_value);
        $display("tb_logic: %s: %0d data levels tried at %0.0f um, shmoo levels %b", case_name, levels_tried,
                 distance_um, register_value);
        expect_failure(StepData, CauseStuck, stick_lane);
      end

      CaseClockAbsent: begin
        train_once(TrainLimit + 100);
        expect_failure(StepClock, CauseNoClock, 8);
      end

      CaseTrimClockOff: begin
        train_once(TrainLimit);
        if (expect_success()) begin
          if (trim_rx_edges != 0) fail($sformatf("%0d forwarded clock edges during trim", trim_rx_edges));
          if (retrim_data_launches != 0)
            fail($sformatf("%0d data lobes launched during retrim", retrim_data_launches));
          expect_trims();
          expect_clean_prbs();
        end
      end

      CaseTrimMargin: begin
        train_once(TrainLimit);
        if (expect_success()) begin
          expect_trims();
          expect_holds(2);
          expect_holds(-2);
        end
      end

      CaseFaceDown, CaseFaceDown15: begin
        train_once(TrainLimit);
        if (expect_success()) begin
          for (int lane = 0; lane < Lanes; lane++) begin
            bus_read(AddrSlip + 6'(lane), register_value);
            if (!register_value[8]) fail($sformatf("lane %0d polarity bit clear", lane));
          end
          expect_clean_prbs();
          expect_user_words(64);
        end
      end

      CaseFourEven, CaseQuarter0, CaseQuarter1, CaseQuarter2, CaseQuarter3, CaseWideEye, CaseLongEye: begin
        logic [27:0] mask;
        int          want;
        mask     = eye_mask;
        eye_mask = '0;
        calibrate();
        reset_dies();
        eye_mask = mask;
        want     = centre_rule(mask);
        $display("tb_logic: %s: codes %b open, at the model's code %0d", case_name, mask, open_code);
        train_once(TrainLimit);
        if (expect_success()) begin
          expect_centre_row(mask);
          if (int'(pi_code) != want) fail($sformatf("code %0d, the centre rule gives %0d", pi_code, want));
          if (step_end[StepCentre] - step_start[StepCentre] > CentreLimit)
            fail($sformatf("the centre step took %0d word clocks, limit %0d",
                           step_end[StepCentre] - step_start[StepCentre], CentreLimit));
          expect_clean_prbs();
        end
      end

      CaseMarginal: begin
        int lowest_level;
        calibrate();
        lowest_level = int'(tx_level);
        reset_dies();
        marginal_lane  = 2;
        marginal_below = lowest_level + 1;
        $display("tb_logic: %s: lane 2 errs below level %0d, one above the lowest passing level", case_name,
                 marginal_below);
        train_once(TrainLimit);
        if (first_data_level > lowest_level)
          fail($sformatf("the data step started at level %0d, above level %0d", first_data_level, lowest_level));
        if (expect_success()) begin
          if (int'(tx_level) != marginal_below)
            fail($sformatf("data level %0d, expected %0d, the lowest that lane 2 passes", tx_level, marginal_below));
          expect_clean_prbs();
        end
      end

      CaseDataFromLevel1, CaseDataFromLevel1At43: begin
        train_once(TrainLimit);
        if (first_data_level != 1) fail($sformatf("the data step started at level %0d, not 1", first_data_level));
        if (expect_success()) begin
          if (tx_level != 4'd15) fail($sformatf("data level %0d, expected 15", tx_level));
          if (step_end[StepData] - step_start[StepData] > DataLimit)
            fail($sformatf("the data step took %0d word clocks", step_end[StepData] - step_start[StepData]));
          expect_clean_prbs();
        end
      end

      CaseClockPowerUp0, CaseClockPowerUp1: begin
        train_once(TrainLimit);
        if (expect_success()) begin
          expect_first_lobe_clock();
          expect_clean_prbs();
        end
      end

      CaseDistance59, CaseDivider0, CaseDivider1, CaseDivider2, CaseDivider3: begin
        $display("tb_logic: %s: divider state %0d at %0.0f um", case_name, divider_state, distance_um);
        train_once(TrainLimit);
        if (expect_success()) begin
          expect_clean_prbs();
          expect_user_words(64);
        end
      end

      CaseTimeoutTrim, CaseTimeoutClock, CaseTimeoutRetrim, CaseTimeoutData, CaseTimeoutCentre, CaseTimeoutFraming:
      begin
        train_once(TrainLimit + 100);
        expect_failure(frozen_step, CauseTimeout, -1);
        if (step_start[frozen_step] < 0) fail($sformatf("training never reached step %0d", frozen_step));
        else if (step_end[frozen_step] - step_start[frozen_step] > step_limit(frozen_step) + 4)
          fail($sformatf("step %0d timed out after %0d word clocks, limit %0d", frozen_step,
                         step_end[frozen_step] - step_start[frozen_step], step_limit(frozen_step)));
      end

      default: begin
        train_once(TrainLimit);
        if (expect_success()) judge_eye();
      end
    endcase
    end_case();
  endtask

  // Mission mode: one training at the plusargs' distance and offsets with PRBS31 on every lane, then every
  // lane's bits compared at the final settings
  int mission_words = 64;

  task automatic run_mission();
    logic [15:0] value, errors, words;
    longint matched, compared;
    real offset;
    begin_case("mission", 0);
    if (!$value$plusargs("distance_um=%f", distance_um)) $fatal(1, "tb_logic: mission mode needs +distance_um=");
    for (int comparator = 0; comparator < 9; comparator++)
      if ($value$plusargs($sformatf("offset%0d_mv=%%f", comparator), offset)) offset_mv[comparator] = offset;
    void'($value$plusargs("clock_power_up=%d", clock_power_up));
    void'($value$plusargs("words=%d", mission_words));
    reset_dies();
    ctrl_start = CtrlStart | CtrlPrbs31 | CtrlTxIdle | CtrlTrackHold;
    trace = 1'b1;
    train_once(TrainLimit + 100);
    trace = 1'b0;

    // Compare every lane's bits from the checkers, counted from a clear, and the model's counts with them
    bus_write(AddrCtrl, CtrlClear | CtrlPrbs31);
    u_model.decisions_lost = 0;
    u_model.rest_flips = 0;
    repeat (mission_words + 8) @(posedge clk);
    matched = 0;
    compared = 0;
    for (int lane = 0; lane < Lanes; lane++) begin
      bus_read(AddrErrors + 6'(lane), errors);
      bus_read(AddrWords + 6'(lane), words);
      compared += 16 * longint'(words);
      if (16 * longint'(words) > longint'(errors)) matched += 16 * longint'(words) - longint'(errors);
      $display("tb_logic: mission: lane %0d: %0d errors in %0d words", lane, errors, words);
    end

    // Figures
    $display("train_clocks = %0d", end_clocks);
    $display("level = %0d", tx_level);
    $display("clock_level = %0d", clk_level);
    $display("pi_code = %0d", pi_code);
    for (int lane = 0; lane < Lanes; lane++) $display("trim_data%0d = %0d", lane, trim[lane]);
    $display("trim_clk = %0d", trim[8]);
    $display("done = %0d", done);
    $display("fail = %0d", failed);
    $display("step = %0d", step);
    $display("cause = %0d", cause);
    $display("index = %0d", index);
    $display("bits_compared = %0d", compared);
    $display("bits_matched = %0d", matched);
    $display("decisions_lost = %0d", u_model.decisions_lost);
    $display("rest_flips = %0d", u_model.rest_flips);
  endtask

  int first_case, last_case;

  initial begin
    if ($test$plusargs("list")) begin
      $display("cases = %0d", Cases);
    end else if ($test$plusargs("judge_test")) begin
      test_judge();
      $display("failures = %0d", failures);
    end else if ($test$plusargs("mission")) begin
      run_mission();
    end else begin
      first_case = 0;
      last_case  = Cases - 1;
      if ($value$plusargs("case=%d", first_case)) last_case = first_case;
      for (int number = first_case; number <= last_case; number++) run_case(number);
      $display("failures = %0d", failures);
      if (calibration_failure_flagged >= 0)
        $display("calibration_failure_flagged = %0d", calibration_failure_flagged);
    end
    $display("tb_logic: end of run");
    $finish;
  end

endmodule
