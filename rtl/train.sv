// Slice training sequence
`timescale 1ps/1fs

module train #(
  parameter int SidebandClocks = 16,
  parameter int FlushClocks    = 9,
  parameter int ScanWords      = 4,
  parameter int MarginWords    = 16,
  parameter int CentreWords    = 12,
  parameter int ClockWindow    = 20
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic             polarity_override_i,
  input  logic [7:0]       polarity_i,

  // Offset trim
  output logic             trim_start_o,
  input  logic             trim_busy_i,
  input  logic             trim_done_i,
  input  logic             trim_fail_i,
  input  logic [3:0]       trim_index_i,
  input  logic [8:0][4:0]  trim_code_i,

  // Forwarded clock divided by eight, synchronised
  input  logic             rx_toggle_i,

  // Checkers and received words after polarity
  output logic             check_clear_o,
  input  logic [7:0][15:0] errors_i,
  input  logic [7:0][15:0] words_i,
  input  logic [7:0]       inverted_i,
  input  logic [7:0][15:0] word_i,
  input  logic             valid_i,

  // Settings
  output logic             busy_o,
  output logic             tx_idle_o,
  output logic             track_hold_o,
  output logic             framing_o,
  output logic [7:0][15:0] frame_tx_o,
  output logic [3:0]       tx_level_o,
  output logic [3:0]       clk_level_o,
  output logic [4:0]       pi_code_o,
  output logic [8:0][4:0]  trim_o,
  output logic [7:0][3:0]  slip_o,
  output logic [7:0][1:0]  delay_o,
  output logic [7:0]       polarity_o,

  // Results
  output logic [15:0]      status_o,
  output logic [15:0]      clocks_o,
  output logic             shmoo_we_o,
  output logic [3:0]       shmoo_level_o,
  output logic [27:0]      shmoo_row_o
);

  localparam int ApplyClocks = SidebandClocks + 4;
  localparam int Codes       = 28;
  localparam int MinRun      = 13;

  localparam logic [15:0] FillWord = 16'hcc33;

  // Steps and causes as read in status
  localparam logic [2:0] StepTrim    = 3'd1;
  localparam logic [2:0] StepClock   = 3'd2;
  localparam logic [2:0] StepData    = 3'd3;
  localparam logic [2:0] StepCentre  = 3'd4;
  localparam logic [2:0] StepFraming = 3'd5;

  localparam logic [2:0] CauseRange   = 3'd1;
  localparam logic [2:0] CauseTimeout = 3'd2;
  localparam logic [2:0] CauseNoClock = 3'd3;
  localparam logic [2:0] CauseNoWords = 3'd4;
  localparam logic [2:0] CauseNoLevel = 3'd5;
  localparam logic [2:0] CauseFraming = 3'd6;

  typedef enum logic [4:0] {
    Idle, TrimIdle, TrimRun, ClockSet, ClockCount, ConfirmSet, ConfirmCount,
    LevelSet, CodeFlush, CodeMeasure, LevelJudge, MarginFlush, MarginMeasure,
    CentreJudge, FrameWait, FrameSearch, FrameSettle, FrameVerify, FrameEnd
  } state_e;

  state_e          state_q;
  logic [2:0]      step_q, cause_q;
  logic [3:0]      index_q;
  logic            done_q, fail_q;
  logic [11:0]     timer_q;
  logic [11:0]     step_clocks_q;
  logic [11:0]     step_limit;
  logic [8:0][4:0] trained_q;
  logic [1:0]      margin_q;
  logic [4:0]      code_q;
  logic            rescan_q;
  logic [7:0]      toggled_q;
  logic [5:0]      toggles_q;
  logic            toggle_seen_q;

  // Time-out of each step
  always_comb begin
    unique case (step_q)
      StepTrim:    step_limit = 12'd240;
      StepClock:   step_limit = 12'd720;
      StepData:    step_limit = 12'd2000;
      StepCentre:  step_limit = 12'd660;
      StepFraming: step_limit = 12'd120;
      default:     step_limit = 12'hfff;
    endcase
  end

  assign busy_o   = (state_q != Idle);
  assign status_o = {done_q, fail_q, step_q, cause_q, index_q, 4'd0};

  // Data trims shifted for the margin check
  always_comb begin
    trim_o = trained_q;
    if (state_q == TrimRun) begin
      trim_o = trim_code_i;
    end else if (margin_q != 2'd0) begin
      for (int n = 0; n < 8; n++) begin
        if (margin_q == 2'd1) trim_o[n] = (trained_q[n] > 5'd29) ? 5'd31 : trained_q[n] + 5'd2;
        else                  trim_o[n] = (trained_q[n] < 5'd2)  ? 5'd0  : trained_q[n] - 5'd2;
      end
    end
  end

  // Per-code result of every lane
  logic [7:0] lane_pass;
  logic       all_pass, stalled;
  logic [15:0] min_words;

  // Allow one word of FIFO jitter in each window
  assign min_words = (state_q == MarginMeasure) ? 16'(MarginWords - 1)
                   : (step_q == StepCentre)     ? 16'(CentreWords - 1) : 16'(ScanWords - 1);

  logic [7:0] receiving;

  for (genvar n = 0; n < 8; n++) begin : g_lane_pass
    assign lane_pass[n] = (errors_i[n] == 16'd0) && (words_i[n] >= min_words);
    assign receiving[n] = (words_i[n] != 16'd0);
  end

  assign all_pass = &lane_pass;
  assign stalled  = ~|receiving;

  // Runs of passing codes, tracked as the scan goes so that no long chain is needed
  logic [8:0][4:0] run_q, best_q, lead_q, fails_q;
  logic [4:0]      best_end_q;
  logic [8:0]      broken_q;
  logic [8:0]      sample;
  logic [7:0][4:0] cyclic_run;
  logic [7:0]      lane_open;
  logic [4:0]      centre;
  logic [5:0]      wrap_run, wrap_centre;
  logic            abort;

  assign sample = {all_pass, lane_pass};

  logic [7:0] too_many_fails;

  for (genvar n = 0; n < 8; n++) begin : g_run
    assign cyclic_run[n] = !broken_q[n] ? 5'(Codes)
                         : (6'(lead_q[n]) + 6'(run_q[n]) > 6'(best_q[n])) ? lead_q[n] + run_q[n]
                         : best_q[n];
  end

  // A lane with more than 15 failing codes can no longer open 13
  for (genvar n = 0; n < 8; n++) begin : g_open
    assign lane_open[n]      = (cyclic_run[n] >= 5'(MinRun));
    assign too_many_fails[n] = (fails_q[n] > 5'(Codes - MinRun));
  end

  assign abort = |too_many_fails;

  // Middle of the longest run of codes passing on every lane, modulo 28
  always_comb begin
    wrap_run    = 6'(lead_q[8]) + 6'(run_q[8]);
    wrap_centre = 6'(Codes) - 6'(run_q[8]) + (wrap_run >> 1);
    if (wrap_centre >= 6'(Codes)) wrap_centre = wrap_centre - 6'(Codes);
    if (!broken_q[8])                   centre = 5'(Codes / 2);
    else if (wrap_run > 6'(best_q[8]))  centre = wrap_centre[4:0];
    else                                centre = best_end_q - (best_q[8] >> 1);
  end

  // Lowest lane of a mask, reported as the index of a failure
  function automatic logic [3:0] lowest(input logic [7:0] mask);
    logic [3:0] index;
    index = '0;
    for (int n = 7; n >= 0; n--) if (mask[n]) index = 4'(n);
    return index;
  endfunction

  // Framing words and their search
  logic [7:0][15:0] frame_word;
  logic [7:0][15:0] previous_q;
  logic [7:0]       match_any;
  logic [7:0][3:0]  match_offset;
  logic [7:0]       found_q, seen_q;
  logic [7:0][3:0]  offset_q;
  logic [7:0][1:0]  phase_q;
  logic [1:0]       word_index_q;
  logic [3:0]       frame_words_q;
  logic             marker_seen_q;
  logic [1:0]       frame_phase_q;

  for (genvar n = 0; n < 8; n++) begin : g_frame_word
    assign frame_word[n] = {4'ha, 4'(n), 8'h35};
  end

  // Lowest offset at which a lane's marker sits in two consecutive words
  function automatic logic [4:0] find_marker(input logic [15:0] previous, input logic [15:0] word,
                                            input logic [15:0] marker);
    logic [31:0] pair;
    logic [4:0]  found;
    pair  = {previous, word};
    found = '0;
    for (int o = 15; o >= 0; o--) if (pair[o +: 16] == marker) found = {1'b1, 4'(o)};
    return found;
  endfunction

  always_comb begin
    match_any    = '0;
    match_offset = '0;
    if (state_q == FrameSearch) begin
      for (int n = 0; n < 8; n++) {match_any[n], match_offset[n]} = find_marker(previous_q[n], word_i[n], frame_word[n]);
    end
  end

  // Marker once in four words, so a word delay of 0 to 3 is unambiguous
  always_comb begin
    for (int n = 0; n < 8; n++) frame_tx_o[n] = (frame_phase_q == 2'd0) ? frame_word[n] : FillWord;
  end

  // Common word phase that needs the least delay on every lane
  logic [1:0]      target;
  logic [7:0][1:0] lane_delay;
  always_comb begin
    logic [1:0] worst, best_worst;
    target     = 2'd0;
    best_worst = 2'd3;
    for (int p = 3; p >= 0; p--) begin
      worst = 2'd0;
      for (int n = 0; n < 8; n++) if (2'(p) - phase_q[n] > worst) worst = 2'(p) - phase_q[n];
      if (worst <= best_worst) begin
        best_worst = worst;
        target     = 2'(p);
      end
    end
    for (int n = 0; n < 8; n++) lane_delay[n] = target - phase_q[n];
  end

  // Verify words after alignment
  logic [7:0] is_marker, is_fill;
  logic       all_marker, all_fill;

  for (genvar n = 0; n < 8; n++) begin : g_verify
    assign is_marker[n] = (word_i[n] == frame_word[n]);
    assign is_fill[n]   = (word_i[n] == FillWord);
  end

  assign all_marker = &is_marker;
  assign all_fill   = &is_fill;

  // Enter a step, or end training
  task automatic enter_step(input logic [2:0] step);
    step_q        <= step;
    step_clocks_q <= '0;
  endtask

  task automatic fail_with(input logic [2:0] cause, input logic [3:0] index);
    state_q <= Idle;
    fail_q  <= 1'b1;
    cause_q <= cause;
    index_q <= index;
  endtask

  task automatic restart_scan();
    code_q      <= '0;
    pi_code_o   <= '0;
    rescan_q    <= 1'b0;
    toggled_q   <= '0;
    run_q       <= '0;
    best_q      <= '0;
    best_end_q  <= '0;
    lead_q      <= '0;
    fails_q     <= '0;
    broken_q    <= '0;
    shmoo_row_o <= '0;
    state_q     <= CodeFlush;
    timer_q     <= 12'(FlushClocks - 1);
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Idle;
      step_q        <= '0;
      cause_q       <= '0;
      index_q       <= '0;
      done_q        <= 1'b0;
      fail_q        <= 1'b0;
      timer_q       <= '0;
      step_clocks_q <= '0;
      clocks_o      <= '0;
      trained_q     <= {9{5'd16}};
      margin_q      <= '0;
      code_q        <= '0;
      rescan_q      <= 1'b0;
      toggled_q     <= '0;
      toggles_q     <= '0;
      toggle_seen_q <= 1'b0;
      trim_start_o  <= 1'b0;
      check_clear_o <= 1'b0;
      tx_idle_o     <= 1'b1;
      track_hold_o  <= 1'b1;
      framing_o     <= 1'b0;
      frame_phase_q <= '0;
      tx_level_o    <= '0;
      clk_level_o   <= '0;
      pi_code_o     <= '0;
      slip_o        <= '0;
      delay_o       <= '0;
      polarity_o    <= '0;
      shmoo_we_o    <= 1'b0;
      shmoo_level_o <= '0;
      shmoo_row_o   <= '0;
      run_q         <= '0;
      best_q        <= '0;
      best_end_q    <= '0;
      lead_q        <= '0;
      fails_q       <= '0;
      broken_q      <= '0;
      previous_q    <= '0;
      found_q       <= '0;
      seen_q        <= '0;
      offset_q      <= '0;
      phase_q       <= '0;
      word_index_q  <= '0;
      frame_words_q <= '0;
      marker_seen_q <= 1'b0;
    end else begin
      trim_start_o  <= 1'b0;
      check_clear_o <= 1'b0;
      shmoo_we_o    <= 1'b0;
      frame_phase_q <= frame_phase_q + 2'd1;
      toggle_seen_q <= rx_toggle_i;
      if (timer_q != 12'd0) timer_q <= timer_q - 12'd1;
      if (busy_o) begin
        step_clocks_q <= step_clocks_q + 12'd1;
        if (clocks_o != 16'hffff) clocks_o <= clocks_o + 16'd1;
      end

      // Correct a lane that receives the inverted pattern, then rescan the level. Words
      // already in the pipe still read inverted, so each lane flips once a scan.
      if (step_q == StepData && (state_q == CodeFlush || state_q == CodeMeasure) && !polarity_override_i) begin
        for (int n = 0; n < 8; n++) begin
          if (inverted_i[n] && !toggled_q[n]) begin
            polarity_o[n] <= ~polarity_o[n];
            toggled_q[n]  <= 1'b1;
            rescan_q      <= 1'b1;
          end
        end
      end

      if (start_i) begin
        state_q      <= TrimIdle;
        timer_q      <= 12'(ApplyClocks);
        enter_step(StepTrim);
        cause_q      <= '0;
        index_q      <= '0;
        done_q       <= 1'b0;
        fail_q       <= 1'b0;
        clocks_o     <= '0;
        trained_q    <= {9{5'd16}};
        margin_q     <= '0;
        tx_idle_o    <= 1'b1;
        track_hold_o <= 1'b1;
        framing_o    <= 1'b0;
        tx_level_o   <= '0;
        clk_level_o  <= '0;
        pi_code_o    <= '0;
        slip_o       <= '0;
        delay_o      <= '0;
        polarity_o   <= polarity_override_i ? polarity_i : 8'd0;
      end else if (busy_o && step_clocks_q >= step_limit) begin
        fail_with(CauseTimeout, 4'd0);
      end else begin
        unique case (state_q)
          Idle: ;

          // Trim with every transmitter idle and every window held open
          TrimIdle: begin
            if (timer_q == 12'd0) begin
              state_q      <= TrimRun;
              trim_start_o <= 1'b1;
            end
          end

          TrimRun: begin
            if (!trim_start_o && !trim_busy_i) begin
              if (trim_fail_i) begin
                fail_with(CauseRange, trim_index_i);
              end else if (trim_done_i) begin
                trained_q   <= trim_code_i;
                state_q     <= ClockSet;
                timer_q     <= 12'(ApplyClocks);
                tx_idle_o   <= 1'b0;
                clk_level_o <= 4'd1;
                enter_step(StepClock);
              end
            end
          end

          // Raise the clock level until the forwarded clock counts right
          ClockSet, ConfirmSet: begin
            if (timer_q == 12'd0) begin
              if (state_q == ClockSet) state_q <= ClockCount;
              else                     state_q <= ConfirmCount;
              timer_q   <= 12'(ClockWindow);
              toggles_q <= '0;
            end
          end

          ClockCount, ConfirmCount: begin
            if (rx_toggle_i != toggle_seen_q && toggles_q != 6'd63) toggles_q <= toggles_q + 6'd1;
            if (timer_q == 12'd0) begin
              if (toggles_q >= 6'(ClockWindow / 2 - 1) && toggles_q <= 6'(ClockWindow / 2 + 1)) begin
                if (state_q == ClockCount) begin
                  // Release the windows only once the clock runs
                  state_q      <= ConfirmSet;
                  timer_q      <= 12'(ApplyClocks);
                  clk_level_o  <= (clk_level_o > 4'd13) ? 4'd15 : clk_level_o + 4'd2;
                  track_hold_o <= 1'b0;
                end else begin
                  state_q    <= LevelSet;
                  timer_q    <= 12'(ApplyClocks);
                  tx_level_o <= (clk_level_o > 4'd2) ? clk_level_o - 4'd2 : 4'd1;
                  enter_step(StepData);
                end
              end else if (state_q == ConfirmCount || clk_level_o == 4'd15) begin
                fail_with(CauseNoClock, 4'd8);
              end else begin
                state_q     <= ClockSet;
                timer_q     <= 12'(ApplyClocks);
                clk_level_o <= clk_level_o + 4'd1;
              end
            end
          end

          // Data level applied at the far die
          LevelSet: begin
            if (timer_q == 12'd0) restart_scan();
          end

          // Scan the codes modulo 28
          CodeFlush: begin
            if (step_q == StepData && abort && !rescan_q) begin
              state_q <= LevelJudge;
            end else if (timer_q == 12'd1) begin
              check_clear_o <= 1'b1;
            end else if (timer_q == 12'd0) begin
              state_q <= CodeMeasure;
              timer_q <= 12'(step_q == StepCentre ? CentreWords : ScanWords);
            end
          end

          CodeMeasure: begin
            if (timer_q == 12'd0) begin
              if (stalled) begin
                fail_with(CauseNoWords, 4'd0);
              end else if (rescan_q) begin
                restart_scan();
              end else begin
                for (int n = 0; n < 9; n++) begin
                  if (sample[n]) begin
                    run_q[n] <= run_q[n] + 5'd1;
                    if (run_q[n] + 5'd1 > best_q[n]) begin
                      best_q[n]     <= run_q[n] + 5'd1;
                      if (n == 8) best_end_q <= code_q;
                    end
                    if (!broken_q[n]) lead_q[n] <= lead_q[n] + 5'd1;
                  end else begin
                    run_q[n]    <= '0;
                    broken_q[n] <= 1'b1;
                    fails_q[n]  <= fails_q[n] + 5'd1;
                  end
                end
                shmoo_row_o[code_q] <= all_pass;
                if (code_q == 5'(Codes - 1)) begin
                  if (step_q == StepCentre) state_q <= CentreJudge;
                  else                      state_q <= LevelJudge;
                end else begin
                  state_q   <= CodeFlush;
                  timer_q   <= 12'(FlushClocks - 1);
                  code_q    <= code_q + 5'd1;
                  pi_code_o <= code_q + 5'd1;
                end
              end
            end
          end

          // Accept the level only with every lane open and the centre holding at trim +2 and -2
          LevelJudge: begin
            shmoo_we_o    <= 1'b1;
            shmoo_level_o <= tx_level_o;
            if (!abort && (&lane_open) && (!broken_q[8] || best_q[8] != 5'd0)) begin
              pi_code_o <= centre;
              margin_q  <= 2'd1;
              state_q   <= MarginFlush;
              timer_q   <= 12'(FlushClocks - 1);
            end else if (tx_level_o == 4'd15) begin
              // Report the lane that stopped the scan, because lanes not yet scanned also read closed
              fail_with(CauseNoLevel, lowest(abort ? too_many_fails : ~lane_open));
            end else begin
              tx_level_o <= tx_level_o + 4'd1;
              state_q    <= LevelSet;
              timer_q    <= 12'(ApplyClocks);
            end
          end

          MarginFlush: begin
            if (timer_q == 12'd1) begin
              check_clear_o <= 1'b1;
            end else if (timer_q == 12'd0) begin
              state_q <= MarginMeasure;
              timer_q <= 12'(MarginWords);
            end
          end

          MarginMeasure: begin
            if (timer_q == 12'd0) begin
              if (stalled) begin
                fail_with(CauseNoWords, 4'd0);
              end else if (!all_pass) begin
                margin_q <= '0;
                if (tx_level_o == 4'd15) begin
                  fail_with(CauseNoLevel, lowest(~lane_pass));
                end else begin
                  tx_level_o <= tx_level_o + 4'd1;
                  state_q    <= LevelSet;
                  timer_q    <= 12'(ApplyClocks);
                end
              end else if (margin_q == 2'd1) begin
                margin_q <= 2'd2;
                state_q  <= MarginFlush;
                timer_q  <= 12'(FlushClocks - 1);
              end else begin
                margin_q <= '0;
                enter_step(StepCentre);
                restart_scan();
              end
            end
          end

          // Centre both groups on the codes that pass on every lane
          CentreJudge: begin
            if (broken_q[8] && best_q[8] == 5'd0) begin
              fail_with(CauseNoLevel, 4'd0);
            end else begin
              pi_code_o <= centre;
              framing_o <= 1'b1;
              state_q   <= FrameWait;
              timer_q   <= 12'(ApplyClocks + FlushClocks);
              enter_step(StepFraming);
            end
          end

          // Find each lane's framing word twice at the same offset
          FrameWait: begin
            found_q       <= '0;
            seen_q        <= '0;
            frame_words_q <= '0;
            word_index_q  <= '0;
            if (timer_q == 12'd0) state_q <= FrameSearch;
          end

          FrameSearch: begin
            if (valid_i) begin
              previous_q    <= word_i;
              word_index_q  <= word_index_q + 2'd1;
              frame_words_q <= frame_words_q + 4'd1;
              for (int n = 0; n < 8; n++) begin
                if (match_any[n] && !found_q[n]) begin
                  if (seen_q[n] && offset_q[n] == match_offset[n] && phase_q[n] == word_index_q) begin
                    found_q[n] <= 1'b1;
                  end else begin
                    seen_q[n]   <= 1'b1;
                    offset_q[n] <= match_offset[n];
                    phase_q[n]  <= word_index_q;
                  end
                end
              end
            end
            if (&found_q) begin
              slip_o  <= offset_q;
              delay_o <= lane_delay;
              state_q <= FrameSettle;
              timer_q <= 12'(FlushClocks - 1);
            end else if (frame_words_q == 4'd15) begin
              fail_with(CauseFraming, lowest(~found_q));
            end
          end

          FrameSettle: begin
            frame_words_q <= '0;
            marker_seen_q <= 1'b0;
            if (timer_q == 12'd0) state_q <= FrameVerify;
          end

          // Every lane must show its marker or the fill word on the same clock
          FrameVerify: begin
            if (frame_words_q == 4'd8) begin
              if (!marker_seen_q) begin
                fail_with(CauseFraming, 4'd0);
              end else begin
                framing_o <= 1'b0;
                state_q   <= FrameEnd;
                timer_q   <= 12'(ApplyClocks + FlushClocks);
              end
            end else if (valid_i) begin
              frame_words_q <= frame_words_q + 4'd1;
              if (all_marker) marker_seen_q <= 1'b1;
              if (!all_marker && !all_fill) fail_with(CauseFraming, lowest(~(is_marker | is_fill)));
            end
          end

          // Back to PRBS, with counts cleared once it arrives
          FrameEnd: begin
            if (timer_q == 12'd0) begin
              check_clear_o <= 1'b1;
              done_q        <= 1'b1;
              state_q       <= Idle;
            end
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
