// Slice training sequence
`timescale 1ps/1fs

module train
  import slice_pkg::*;
#(
  parameter int SidebandClocks = 16,
  parameter int FlushClocks    = 9,
  parameter int CodeBits       = 256,
  parameter int ClockWindow    = 20
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic             prbs31_i,
  input  logic             polarity_override_i,
  input  logic [7:0]       polarity_i,

  // Offset trim
  output logic             trim_start_o,
  output logic [8:0]       trim_mask_o,
  input  logic             trim_busy_i,
  input  logic             trim_done_i,
  input  logic             trim_fail_i,
  input  logic [3:0]       trim_index_i,
  input  logic [8:0][4:0]  trim_code_i,

  // Forwarded clock divided by eight, synchronised
  input  logic             rx_toggle_i,

  // Checkers, the shared word count and the received words after polarity
  output logic             check_clear_o,
  input  logic [7:0][15:0] errors_i,
  input  logic [15:0]      words_i,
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
  output logic             shmoo_centre_o,
  output logic [3:0]       shmoo_level_o,
  output logic [27:0]      shmoo_row_o
);

  localparam int ApplyClocks   = SidebandClocks + 4;
  localparam int Codes         = 28;
  localparam int Probes        = Codes / 2;
  localparam int RunProbes     = 4;
  localparam int MinWords      = CodeBits / 16;
  localparam int QuietWords    = 2;
  localparam int MeasureClocks = MinWords + 4;
  localparam int PresetClocks  = 8;
  localparam int ShortRun      = 10;
  localparam int RiseCodes     = 5;

  localparam logic [15:0] FillWord = 16'hcc33;

  // The step limits hold a data step of closed levels and the whole training
  if (14 * ClosedLevelClocks + OpenLevelClocks > DataLimit || StepsLimit > TrainLimit) begin : g_limits
    $error("train: the step limits do not hold their own costs");
  end

  // Lanes of each launch group, at coil positions 0, 2, 5, 7 and 1, 3, 4, 6
  localparam logic [7:0] GroupA = 8'b1010_0101;
  localparam logic [7:0] GroupB = 8'b0101_1010;

  typedef enum logic [4:0] {
    Idle, TrimIdle, TrimRun, ClockPreset, ClockSet, ClockCount, ConfirmSet, ConfirmCount, RetrimRun,
    LevelSet, CodeFlush, CodeMeasure, ScanJudge, CentreJudge, CentreEnd,
    FrameWait, FrameSearch, FrameSettle, FrameVerify, FrameEnd
  } state_e;

  typedef enum logic [1:0] {Anchor, Right, Left} phase_e;

  state_e          state_q;
  logic [2:0]      step_q, cause_q;
  logic [3:0]      index_q;
  logic            done_q, fail_q;
  logic [11:0]     timer_q;
  logic [11:0]     step_clocks_q;
  logic [8:0][4:0] trained_q;
  logic [1:0]      margin_q;
  logic [7:0]      toggled_q;
  logic            rescan_q;
  logic [5:0]      toggles_q;
  logic            toggle_seen_q;
  logic            timed_out;

  // Memory of a level that opened the eye but failed the margin check
  logic            memo_valid_q, margin_first_q, margin_ok_q;
  logic [4:0]      memo_q;
  logic [7:0]      fail_lanes_q;

  assign busy_o      = (state_q != Idle);
  assign status_o    = {done_q, fail_q, step_q, cause_q, index_q, 4'd0};
  assign trim_mask_o = (step_q == StepRetrim) ? 9'h0ff : 9'h1ff;

  // Lowest lane of a mask, reported as the index of a failure
  function automatic logic [2:0] lowest(input logic [7:0] mask);
    logic [2:0] lane;
    lane = '0;
    for (int n = 7; n >= 0; n--) if (mask[n]) lane = 3'(n);
    return lane;
  endfunction

  // Next even code up or down, modulo 28
  function automatic logic [3:0] probe_step(input logic [3:0] probe, input logic up);
    if (up) return (probe == 4'(Probes - 1)) ? 4'd0 : probe + 4'd1;
    return (probe == 4'd0) ? 4'(Probes - 1) : probe - 4'd1;
  endfunction

  function automatic logic [27:0] spread(input logic [13:0] probes);
    logic [27:0] row;
    row = '0;
    for (int i = 0; i < Probes; i++) row[2 * i] = probes[i];
    return row;
  endfunction

  // Transitions seen on each lane since the count was cleared
  logic [7:0] moved_q, last_bit_q, moved_now, word_last;

  for (genvar n = 0; n < 8; n++) begin : g_moved
    assign moved_now[n] = (word_i[n] != 16'h0000 && word_i[n] != 16'hffff)
                          || (words_i != 16'd0 && word_i[n][15] != last_bit_q[n]);
    assign word_last[n] = word_i[n][0];
  end

  always_ff @(posedge clk_i) begin
    if (valid_i) last_bit_q <= word_last;
  end

  // At a start code a lane that shows no transition while another lane of its group moves is set aside,
  // and masked if every other lane then passes. A group whose window misses its lobes at a code is silent
  // as a whole, and at a window's edge some lanes of a group hear a few lobes and others none.
  logic       start_code_q;
  logic [7:0] mask_q, heard, quiet, watched, errored, failing;
  logic       filled, any_error, measure_done, measured_pass, no_words;

  for (genvar n = 0; n < 8; n++) begin : g_lane
    assign errored[n] = (errors_i[n] != 16'd0);
  end

  assign heard     = (|(moved_q & GroupA) ? GroupA : 8'd0) | (|(moved_q & GroupB) ? GroupB : 8'd0);
  assign quiet     = (state_q == CodeMeasure && start_code_q && words_i >= 16'(QuietWords)) ? (heard & ~moved_q)
                                                                                             : 8'd0;
  assign watched   = ~(mask_q | quiet);
  assign filled    = (words_i >= 16'(MinWords));
  assign any_error = |(errored & watched);
  assign failing   = any_error ? (errored & watched) : watched;

  // End of a count: the first error in a watched lane, after enough words to judge quiet lanes at a
  // start code, or 256 bits a lane, or no words at all
  assign measure_done  = (state_q == CodeMeasure)
                         && ((any_error && (!start_code_q || words_i >= 16'(QuietWords))) || filled
                             || timer_q == 12'd0);
  assign measured_pass = !any_error && filled && watched != 8'd0;
  assign no_words      = measure_done && words_i == 16'd0;

  // Verdict being judged: a count just ended, or a code measured earlier at this level
  logic [13:0] passed_q, failed_q;
  logic [3:0]  probe_q;
  logic [4:0]  code_q;
  logic        acting, judging, verdict;

  assign acting  = !start_i && !timed_out;
  assign judging = acting && ((measure_done && !no_words) || state_q == ScanJudge || state_q == CentreJudge);

  always_comb begin
    unique case (state_q)
      ScanJudge:   verdict = passed_q[probe_q];
      CentreJudge: verdict = passed_q[code_q[4:1]];
      default:     verdict = measured_pass;
    endcase
  end

  // What a measurement was for
  logic scan_judged, margin_judged, centre_judged;

  assign scan_judged   = judging && step_q == StepData && margin_q == 2'd0;
  assign margin_judged = judging && step_q == StepData && margin_q != 2'd0;
  assign centre_judged = judging && step_q == StepCentre;

  // Search of a level from each start code in turn for a run of even codes
  phase_e      phase_q;
  logic [1:0]  start_q;
  logic [3:0]  low_q;
  logic [2:0]  length_q;
  logic [13:0] probe_bit, passed_now;

  assign probe_bit  = 14'(1) << probe_q;
  assign passed_now = passed_q | (verdict ? probe_bit : 14'd0);

  logic       run_found, start_dead;
  logic [3:0] next_probe, next_low;
  logic [2:0] next_length;
  phase_e     next_phase;
  logic [4:0] run_centre;

  always_comb begin
    start_dead  = 1'b0;
    next_phase  = phase_q;
    next_probe  = probe_q;
    next_low    = low_q;
    next_length = length_q;
    unique case (phase_q)
      Anchor: begin
        if (verdict) begin
          next_phase  = Right;
          next_low    = probe_q;
          next_length = 3'd1;
          next_probe  = probe_step(probe_q, 1'b1);
        end else begin
          start_dead = 1'b1;
        end
      end
      Right: begin
        if (verdict) begin
          next_length = length_q + 3'd1;
          next_probe  = probe_step(probe_q, 1'b1);
        end else begin
          next_phase = Left;
          next_probe = probe_step(low_q, 1'b0);
        end
      end
      default: begin
        if (verdict) begin
          next_length = length_q + 3'd1;
          next_low    = probe_q;
          next_probe  = probe_step(probe_q, 1'b0);
        end else begin
          start_dead = 1'b1;
        end
      end
    endcase
    run_found = verdict && next_length == 3'(RunProbes);
  end

  // Centre of the run for the margin check, three codes above its lowest even code
  always_comb begin
    logic [5:0] sum;
    sum = {1'b0, next_low, 1'b0} + 6'd3;
    if (sum >= 6'(Codes)) sum = sum - 6'(Codes);
    run_centre = sum[4:0];
  end

  // Longest run of codes passing on every lane in the centre scan, modulo 28
  logic [4:0]  run_q, best_q, lead_q, best_end_q;
  logic        broken_q;
  logic [27:0] row_q;
  logic [4:0] centre, run_length, run_low;

  always_comb begin
    logic [5:0] wrap_length, low, code;
    wrap_length = 6'(lead_q) + 6'(run_q);
    low         = '0;
    if (wrap_length > 6'(best_q)) begin
      run_length = wrap_length[4:0];
      run_low    = (run_q == 5'd0) ? 5'd0 : 5'(Codes) - run_q;
    end else begin
      run_length = best_q;
      low        = 6'(best_end_q) + 6'(Codes) + 6'd1 - 6'(best_q);
      if (low >= 6'(Codes)) low = low - 6'(Codes);
      run_low    = low[4:0];
    end

    // Five codes above the lower end, where the fall of track meets the latest decision, or the middle
    code = 6'(run_low) + ((run_length >= 5'(ShortRun)) ? 6'(RiseCodes) : 6'(run_length >> 1));
    if (code >= 6'(Codes)) code = code - 6'(Codes);
    centre = broken_q ? code[4:0] : 5'(Codes / 2);
  end

  // Trims from the search while it runs, data trims shifted for the margin check. The registers take
  // the trims on the clock that ends the training, so the shift is dropped on every clock that can end
  // it during a margin check: a time-out, no words at all, or the last level failing its check.
  logic last_margin_failed, margin_running;

  assign timed_out          = busy_o && 32'(step_clocks_q) >= 32'(step_limit(step_q));
  assign last_margin_failed = margin_judged && !verdict && (tx_level_o == 4'd15);
  assign margin_running     = (margin_q != 2'd0) && !timed_out && !no_words && !last_margin_failed;

  always_comb begin
    trim_o = trained_q;
    if (state_q == TrimRun) begin
      trim_o = trim_code_i;
    end else if (state_q == ClockPreset) begin
      trim_o[8] = 5'd31;
    end else if (state_q == RetrimRun) begin
      trim_o[7:0] = trim_code_i[7:0];
    end else if (margin_running) begin
      for (int n = 0; n < 8; n++) begin
        if (margin_q == 2'd1) trim_o[n] = (trained_q[n] > 5'd29) ? 5'd31 : trained_q[n] + 5'd2;
        else                  trim_o[n] = (trained_q[n] < 5'd2)  ? 5'd0  : trained_q[n] - 5'd2;
      end
    end
  end

  // Framing words and their search
  logic [7:0][15:0] frame_word;
  logic [7:0][15:0] previous_q;
  logic [7:0]       match_any, accept, repeat_match;
  logic [7:0][3:0]  match_offset;
  logic [7:0]       found_q, seen_q;
  logic [7:0][3:0]  offset_q;
  logic [7:0][1:0]  word_phase_q;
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

  for (genvar n = 0; n < 8; n++) begin : g_match
    assign accept[n]       = (state_q == FrameSearch) && valid_i && match_any[n] && !found_q[n];
    assign repeat_match[n] = seen_q[n] && offset_q[n] == match_offset[n] && word_phase_q[n] == word_index_q;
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
      for (int n = 0; n < 8; n++) if (2'(p) - word_phase_q[n] > worst) worst = 2'(p) - word_phase_q[n];
      if (worst <= best_worst) begin
        best_worst = worst;
        target     = 2'(p);
      end
    end
    for (int n = 0; n < 8; n++) lane_delay[n] = target - word_phase_q[n];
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

  // Outcomes of a judged code
  logic scan_restart, scan_stuck, scan_centre, scan_closed, margin_fail, margin_done;
  logic level_search, search_restart, row_taken, centre_start, centre_finish;

  assign scan_restart = scan_judged && rescan_q;
  assign scan_stuck   = scan_judged && !rescan_q && run_found && (mask_q | quiet) != 8'd0;
  assign scan_centre  = scan_judged && !rescan_q && run_found && (mask_q | quiet) == 8'd0 && margin_ok_q;
  assign scan_closed  = scan_judged && !rescan_q && start_dead && start_q == 2'd3;
  assign margin_fail  = margin_judged && !verdict;
  assign margin_done  = margin_judged && verdict && margin_q == 2'd2;

  assign level_search   = acting && state_q == LevelSet && timer_q == 12'd0;
  assign search_restart = level_search || scan_restart || (margin_done && margin_first_q);
  assign centre_start   = scan_centre || (margin_done && !margin_first_q);
  assign row_taken      = scan_stuck || scan_closed || margin_fail || centre_start;
  assign centre_finish  = acting && state_q == CentreEnd;

  // Events that the other data registers follow
  logic trim_taken, retrim_taken, framed;

  assign trim_taken   = state_q == TrimRun && !trim_start_o && !trim_busy_i && !trim_fail_i && trim_done_i;
  assign retrim_taken = state_q == RetrimRun && !trim_start_o && !trim_busy_i && !trim_fail_i && trim_done_i;
  assign framed       = state_q == FrameSearch && &found_q;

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

  // PRBS31 predicts each bit from bits up to two words back, so it flushes two words longer
  task automatic measure(input logic [4:0] code, input logic start_code);
    pi_code_o    <= code;
    start_code_q <= start_code;
    state_q      <= CodeFlush;
    timer_q      <= prbs31_i ? 12'(FlushClocks + 1) : 12'(FlushClocks - 1);
  endtask

  // Judge a probe from an earlier measurement at this level, or measure it
  task automatic probe(input logic [3:0] index, input logic [13:0] passed, input logic [13:0] failed,
                       input logic start_code);
    probe_q <= index;
    if (passed[index] || failed[index]) state_q <= ScanJudge;
    else                                measure({index, 1'b0}, start_code);
  endtask

  task automatic start_search();
    start_q  <= '0;
    phase_q  <= Anchor;
    rescan_q <= 1'b0;
    probe(4'd0, 14'd0, 14'd0, 1'b1);
  endtask

  // Give up a level and raise the data level
  task automatic next_level(input logic [7:0] lanes);
    mask_q      <= '0;
    toggled_q   <= '0;
    rescan_q    <= 1'b0;
    margin_ok_q <= 1'b0;
    if (tx_level_o == 4'd15) begin
      fail_with(CauseNoLevel, {1'b0, lowest(lanes)});
    end else begin
      tx_level_o <= tx_level_o + 4'd1;
      state_q    <= LevelSet;
      timer_q    <= 12'(ApplyClocks);
    end
  endtask

  // Take a code of the centre scan from the data step, or measure it
  task automatic centre_probe(input logic [4:0] code, input logic [13:0] known);
    code_q <= code;
    if (!code[0] && known[code[4:1]]) state_q <= CentreJudge;
    else                              measure(code, 1'b0);
  endtask

  // Start the centre scan, keeping the even codes that the data step measured at this level
  task automatic start_centre(input logic [13:0] known);
    enter_step(StepCentre);
    run_q      <= '0;
    best_q     <= '0;
    lead_q     <= '0;
    broken_q   <= 1'b0;
    centre_probe(5'd0, known);
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      step_q         <= '0;
      cause_q        <= '0;
      index_q        <= '0;
      done_q         <= 1'b0;
      fail_q         <= 1'b0;
      timer_q        <= '0;
      step_clocks_q  <= '0;
      clocks_o       <= '0;
      margin_q       <= '0;
      rescan_q       <= 1'b0;
      toggled_q      <= '0;
      toggles_q      <= '0;
      toggle_seen_q  <= 1'b0;
      trim_start_o   <= 1'b0;
      check_clear_o  <= 1'b0;
      tx_idle_o      <= 1'b1;
      track_hold_o   <= 1'b1;
      framing_o      <= 1'b0;
      frame_phase_q  <= '0;
      tx_level_o     <= '0;
      clk_level_o    <= '0;
      pi_code_o      <= '0;
      polarity_o     <= '0;
      shmoo_we_o     <= 1'b0;
      mask_q         <= '0;
      moved_q        <= '0;
      start_code_q   <= 1'b0;
      phase_q        <= Anchor;
      start_q        <= '0;
      probe_q        <= '0;
      length_q       <= '0;
      memo_valid_q   <= 1'b0;
      margin_first_q <= 1'b0;
      margin_ok_q    <= 1'b0;
      code_q         <= '0;
      run_q          <= '0;
      best_q         <= '0;
      lead_q         <= '0;
      broken_q       <= 1'b0;
      found_q        <= '0;
      seen_q         <= '0;
      word_index_q   <= '0;
      frame_words_q  <= '0;
      marker_seen_q  <= 1'b0;
    end else begin
      trim_start_o  <= 1'b0;
      check_clear_o <= 1'b0;
      shmoo_we_o    <= row_taken || centre_finish;
      frame_phase_q <= frame_phase_q + 2'd1;
      toggle_seen_q <= rx_toggle_i;
      if (timer_q != 12'd0) timer_q <= timer_q - 12'd1;
      if (busy_o) begin
        step_clocks_q <= step_clocks_q + 12'd1;
        if (clocks_o != 16'hffff) clocks_o <= clocks_o + 16'd1;
      end
      if (state_q == CodeMeasure && valid_i) moved_q <= moved_q | moved_now;

      // Correct a lane that receives the inverted pattern, then search the level again. Words
      // already in the pipe still read inverted, so each lane flips once a level, and a lane that
      // reads inverted again at the same level fails its codes instead of starting the search over.
      if (step_q == StepData && (state_q == CodeFlush || state_q == CodeMeasure) && margin_q == 2'd0
          && !polarity_override_i) begin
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
        margin_q     <= '0;
        tx_idle_o    <= 1'b1;
        track_hold_o <= 1'b1;
        framing_o    <= 1'b0;
        tx_level_o   <= '0;
        clk_level_o  <= '0;
        pi_code_o    <= '0;
        polarity_o   <= polarity_override_i ? polarity_i : 8'd0;
      end else if (timed_out) begin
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
                state_q <= ClockPreset;
                timer_q <= 12'(PresetClocks);
              end
            end
          end

          // Preset the clock comparator low, the state that the clock's rising first lobe trips it from,
          // through trim code 31 while its transmitter is still idle. Forcing a state through hold instead
          // would stop the clock from counting once it starts.
          ClockPreset: begin
            if (timer_q == 12'd0) begin
              state_q     <= ClockSet;
              timer_q     <= 12'(ApplyClocks);
              tx_idle_o   <= 1'b0;
              clk_level_o <= 4'd1;
              enter_step(StepClock);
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
                  state_q      <= RetrimRun;
                  trim_start_o <= 1'b1;
                  enter_step(StepRetrim);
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

          // Trim the data comparators again with the clock running and the windows clocked. The
          // data level stays 0, so every data transmitter is idle, and the clock comparator keeps
          // its first trim.
          RetrimRun: begin
            if (!trim_start_o && !trim_busy_i) begin
              if (trim_fail_i) begin
                fail_with(CauseRange, trim_index_i);
              end else if (trim_done_i) begin
                state_q      <= LevelSet;
                timer_q      <= 12'(ApplyClocks);
                tx_level_o   <= (clk_level_o > 4'd2) ? clk_level_o - 4'd2 : 4'd1;
                memo_valid_q <= 1'b0;
                margin_ok_q  <= 1'b0;
                mask_q       <= '0;
                toggled_q    <= '0;
                enter_step(StepData);
              end
            end
          end

          // Data level applied at the far die: check the margin at the last centre first, or search
          LevelSet: begin
            if (timer_q == 12'd0) begin
              if (memo_valid_q) begin
                margin_first_q <= 1'b1;
                margin_q       <= 2'd1;
                measure(memo_q, 1'b0);
              end else begin
                start_search();
              end
            end
          end

          // Count errors and words on every lane after the path has flushed
          CodeFlush: begin
            if (timer_q == 12'd1) begin
              check_clear_o <= 1'b1;
            end else if (timer_q == 12'd0) begin
              state_q <= CodeMeasure;
              timer_q <= 12'(MeasureClocks);
              moved_q <= '0;
            end
          end

          CodeMeasure, ScanJudge, CentreJudge: begin
            if (no_words) begin
              fail_with(CauseNoWords, 4'd0);
            end else if (scan_judged) begin
              if (state_q == CodeMeasure && start_code_q && measured_pass) mask_q <= mask_q | quiet;

              if (rescan_q) begin
                start_search();
              end else if (run_found && (mask_q | quiet) != 8'd0) begin
                // The other lanes pass a run while a masked lane never moved
                fail_with(CauseStuck, {1'b0, lowest(mask_q | quiet)});
              end else if (run_found && margin_ok_q) begin
                start_centre(passed_now | failed_q);
              end else if (run_found) begin
                margin_first_q <= 1'b0;
                margin_q       <= 2'd1;
                measure(run_centre, 1'b0);
              end else if (start_dead && start_q == 2'd3) begin
                next_level(state_q == CodeMeasure ? failing : fail_lanes_q);
              end else if (start_dead) begin
                start_q <= start_q + 2'd1;
                phase_q <= Anchor;
                probe({start_q + 2'd1, 2'b00}, passed_now, failed_q | (verdict ? 14'd0 : probe_bit), 1'b1);
              end else begin
                phase_q  <= next_phase;
                low_q    <= next_low;
                length_q <= next_length;
                probe(next_probe, passed_now, failed_q | (verdict ? 14'd0 : probe_bit), 1'b0);
              end
            end else if (margin_judged) begin
              // Margin at trim +2, then -2
              if (!verdict) begin
                margin_q <= '0;
                if (!margin_first_q) begin
                  memo_valid_q <= 1'b1;
                  memo_q       <= pi_code_o;
                end
                next_level(failing);
              end else if (margin_q == 2'd1) begin
                margin_q <= 2'd2;
                measure(pi_code_o, 1'b0);
              end else begin
                margin_q <= '0;
                if (margin_first_q) begin
                  margin_ok_q <= 1'b1;
                  start_search();
                end else begin
                  start_centre(passed_q | failed_q);
                end
              end
            end else if (centre_judged) begin
              // Full scan modulo 28 at the chosen level
              if (verdict) begin
                run_q <= run_q + 5'd1;
                if (run_q + 5'd1 > best_q) best_q <= run_q + 5'd1;
                if (!broken_q) lead_q <= lead_q + 5'd1;
              end else begin
                run_q    <= '0;
                broken_q <= 1'b1;
              end
              if (code_q == 5'(Codes - 1)) state_q <= CentreEnd;
              else                         centre_probe(code_q + 5'd1, passed_q | failed_q);
            end
          end

          // Centre both groups on the codes that pass on every lane
          CentreEnd: begin
            if (broken_q && best_q == 5'd0) begin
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
              word_index_q  <= word_index_q + 2'd1;
              frame_words_q <= frame_words_q + 4'd1;
              for (int n = 0; n < 8; n++) begin
                if (accept[n] && repeat_match[n]) found_q[n] <= 1'b1;
                else if (accept[n])               seen_q[n]  <= 1'b1;
              end
            end
            if (&found_q) begin
              state_q <= FrameSettle;
              timer_q <= 12'(FlushClocks - 1);
            end else if (frame_words_q == 4'd15) begin
              fail_with(CauseFraming, {1'b0, lowest(~found_q)});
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
              if (!all_marker && !all_fill) fail_with(CauseFraming, {1'b0, lowest(~(is_marker | is_fill))});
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

  // Data registers, written before they are read, so they have no reset
  always_ff @(posedge clk_i) begin
    if (start_i) trained_q <= {9{5'd16}};
    else if (trim_taken) trained_q <= trim_code_i;
    else if (retrim_taken) trained_q[7:0] <= trim_code_i[7:0];

    if (valid_i) previous_q <= word_i;

    // Codes measured at this level, cleared whenever the search starts again
    if (search_restart) begin
      passed_q <= '0;
      failed_q <= '0;
    end else if (scan_judged && state_q == CodeMeasure) begin
      passed_q <= passed_now;
      failed_q <= failed_q | (verdict ? 14'd0 : probe_bit);
    end

    if (measure_done && !measured_pass) fail_lanes_q <= failing;

    // Centre scan, with the end of its longest run
    if (centre_judged) row_q[code_q] <= verdict;
    if (centre_judged && verdict && run_q + 5'd1 > best_q) best_end_q <= code_q;

    // Shmoo rows: the even codes that passed when a level is left, and the full row of the centre scan
    if (row_taken) begin
      shmoo_row_o    <= spread(scan_judged ? passed_now : passed_q);
      shmoo_level_o  <= tx_level_o;
      shmoo_centre_o <= 1'b0;
    end else if (centre_finish) begin
      shmoo_row_o    <= row_q;
      shmoo_centre_o <= 1'b1;
    end

    // Framing offsets and phases
    for (int n = 0; n < 8; n++) begin
      if (accept[n] && !repeat_match[n]) begin
        offset_q[n]     <= match_offset[n];
        word_phase_q[n] <= word_index_q;
      end
    end
    if (start_i) begin
      slip_o  <= '0;
      delay_o <= '0;
    end else if (framed) begin
      slip_o  <= offset_q;
      delay_o <= lane_delay;
    end
  end

endmodule
