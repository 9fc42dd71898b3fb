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

  localparam int ApplyClocks   = SidebandClocks + 4;
  localparam int Codes         = 28;
  localparam int Probes        = Codes / 2;
  localparam int RunProbes     = 7;
  localparam int MinWords      = CodeBits / 16;
  localparam int MeasureClocks = MinWords + 4;
  localparam int PresetClocks  = 8;

  localparam logic [15:0] FillWord = 16'hcc33;

  typedef enum logic [4:0] {
    Idle, TrimIdle, TrimRun, ClockPreset, ClockSet, ClockCount, ConfirmSet, ConfirmCount, RetrimRun,
    LevelSet, CodeFlush, CodeMeasure, ScanJudge, MarginJudge, CentreJudge, CentreEnd,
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
  logic [4:0]      code_q;
  logic            rescan_q;
  logic [7:0]      toggled_q;
  logic [5:0]      toggles_q;
  logic            toggle_seen_q;

  assign busy_o      = (state_q != Idle);
  assign status_o    = {done_q, fail_q, step_q, cause_q, index_q, 4'd0};
  assign trim_mask_o = (step_q == StepRetrim) ? 9'h0ff : 9'h1ff;

  // Verdict of a code on every lane, early on the first error
  logic [7:0] excluded_q;
  logic [7:0] errored, filled, receiving, watched;
  logic       any_error, all_filled, stalled, excluded_passed;

  for (genvar n = 0; n < 8; n++) begin : g_lane
    assign errored[n]   = (errors_i[n] != 16'd0);
    assign filled[n]    = (words_i[n] >= 16'(MinWords));
    assign receiving[n] = (words_i[n] != 16'd0);
  end

  assign watched         = ~excluded_q;
  assign any_error       = |(errored & watched);
  assign all_filled      = &(filled | excluded_q);
  assign stalled         = ~|receiving;
  assign excluded_passed = |(excluded_q & filled & ~errored);

  // Search of a level over the even codes
  phase_e      phase_q;
  logic        second_q;
  logic [3:0]  base_q, probe_q, low_q;
  logic [2:0]  length_q;
  logic [13:0] passed_q, failed_q;
  logic        result_q, excluded_result_q, measured_q;
  logic [7:0]  mask_q, last_mask_q;
  logic        any_pass_q, suspect_valid_q;
  logic [2:0]  suspect_q;
  logic [7:0]  cleared_q;
  logic        memo_valid_q, margin_first_q, margin_ok_q;
  logic [3:0]  memo_q;
  logic        odd_q, base_odd_q, memo_odd_q;
  logic [27:0] row_q, known_q, tried_q;

  // Trims from the search while it runs, data trims shifted for the margin check. The registers take
  // the trims on the clock that ends the training, so the shift is dropped on every clock that can end
  // it during a margin check: a time-out, no words at all, or the last level failing its check.
  logic timed_out, no_words, last_margin_failed, margin_running;

  assign timed_out          = busy_o && 32'(step_clocks_q) >= 32'(step_limit(step_q));
  assign no_words           = (state_q == CodeMeasure) && (timer_q == 12'd0) && !any_error && !all_filled
                              && stalled;
  assign last_margin_failed = (state_q == MarginJudge) && !result_q && (tx_level_o == 4'd15);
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

  // Probe index a number of even codes further on, modulo 14
  function automatic logic [3:0] probe_add(input logic [3:0] probe, input logic [3:0] step);
    logic [4:0] sum;
    sum = 5'(probe) + 5'(step);
    if (sum >= 5'(Probes)) sum = sum - 5'(Probes);
    return sum[3:0];
  endfunction

  function automatic logic [4:0] probe_code(input logic [3:0] probe, input logic odd);
    return {probe, odd};
  endfunction

  function automatic logic [27:0] spread(input logic [13:0] probes, input logic odd);
    logic [27:0] row;
    row = '0;
    for (int i = 0; i < Probes; i++) row[2 * i + int'(odd)] = probes[i];
    return row;
  endfunction

  // Results so far, with the probe being judged
  logic [13:0] probe_bit, passed_now, failed_now;
  logic [27:0] row_now;

  assign probe_bit  = 14'(1) << probe_q;
  assign passed_now = passed_q | (result_q ? probe_bit : 14'd0);
  assign failed_now = failed_q | (result_q ? 14'd0 : probe_bit);
  assign row_now    = row_q | ((result_q && excluded_q == 8'd0) ? spread(probe_bit, odd_q) : 28'd0);

  // Next probe of the search and what the judged one decides
  logic       run_found, run_dead;
  logic [3:0] next_probe, run_low;
  phase_e     next_phase;
  logic       next_second;

  always_comb begin
    run_found   = 1'b0;
    run_dead    = 1'b0;
    next_probe  = probe_q;
    next_phase  = phase_q;
    next_second = second_q;
    run_low     = low_q;
    unique case (phase_q)
      Anchor: begin
        if (result_q) begin
          next_phase = Right;
          next_probe = probe_add(probe_q, 4'd1);
          run_low    = probe_q;
        end else if (!second_q) begin
          next_second = 1'b1;
          next_probe  = probe_add(base_q, 4'(RunProbes));
        end else begin
          run_dead = 1'b1;
        end
      end
      Right: begin
        if (result_q && length_q == 3'(RunProbes - 1)) begin
          run_found = 1'b1;
        end else if (result_q) begin
          next_probe = probe_add(probe_q, 4'd1);
        end else begin
          next_phase = Left;
          next_probe = probe_add(low_q, 4'(Probes - 1));
        end
      end
      default: begin
        if (result_q) run_low = probe_q;
        if (result_q && length_q == 3'(RunProbes - 1)) begin
          run_found = 1'b1;
        end else if (result_q) begin
          next_probe = probe_add(probe_q, 4'(Probes - 1));
        end else if (!second_q) begin
          next_second = 1'b1;
          next_phase  = Anchor;
          next_probe  = probe_add(base_q, 4'(RunProbes));
        end else begin
          run_dead = 1'b1;
        end
      end
    endcase
  end

  // Six passes on the first grid can be one code short of a run that the other grid holds
  function automatic logic [3:0] count_passes(input logic [13:0] probes);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < Probes; i++) count = count + 4'(probes[i]);
    return count;
  endfunction

  logic other_grid;

  assign other_grid = (odd_q == base_odd_q) && excluded_q == 8'd0 && count_passes(passed_now) >= 4'(RunProbes - 1);

  // Longest run of codes passing on every lane in the centre scan, modulo 28
  logic [4:0] run_q, best_q, lead_q, best_end_q;
  logic       broken_q;
  logic [4:0] centre;
  logic [5:0] wrap_run, wrap_centre;

  always_comb begin
    wrap_run    = 6'(lead_q) + 6'(run_q);
    wrap_centre = 6'(Codes) - 6'(run_q) + (wrap_run >> 1);
    if (wrap_centre >= 6'(Codes)) wrap_centre = wrap_centre - 6'(Codes);
    if (!broken_q)                   centre = 5'(Codes / 2);
    else if (wrap_run > 6'(best_q))  centre = wrap_centre[4:0];
    else                             centre = best_end_q - (best_q >> 1);
  end

  // Lowest lane of a mask, reported as the index of a failure
  function automatic logic [2:0] lowest(input logic [7:0] mask);
    logic [2:0] lane;
    lane = '0;
    for (int n = 7; n >= 0; n--) if (mask[n]) lane = 3'(n);
    return lane;
  endfunction

  function automatic logic one_hot(input logic [7:0] mask);
    return (mask != 8'd0) && ((mask & (mask - 8'd1)) == 8'd0);
  endfunction

  // A lane alone in failing a code, while no code of the level has passed yet
  logic       suspect_new, stuck_suspected;
  logic [2:0] suspect_lane;

  assign suspect_new     = measured_q && !result_q && excluded_q == 8'd0 && !suspect_valid_q && one_hot(mask_q);
  assign suspect_lane    = suspect_valid_q ? suspect_q : lowest(mask_q);
  assign stuck_suspected = excluded_q == 8'd0 && !any_pass_q && !result_q && (suspect_valid_q || suspect_new)
                           && !cleared_q[suspect_lane];

  // Framing words and their search
  logic [7:0][15:0] frame_word;
  logic [7:0][15:0] previous_q;
  logic [7:0]       match_any;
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
  task automatic measure(input logic [4:0] code);
    pi_code_o <= code;
    state_q   <= CodeFlush;
    timer_q   <= prbs31_i ? 12'(FlushClocks + 1) : 12'(FlushClocks - 1);
  endtask

  // Judge a probe from an earlier measurement, or measure it
  task automatic probe(input logic [3:0] index, input logic [13:0] passed, input logic [13:0] failed);
    probe_q    <= index;
    measured_q <= 1'b0;
    if (passed[index] || failed[index]) begin
      result_q <= passed[index];
      state_q  <= ScanJudge;
    end else begin
      measure(probe_code(index, odd_q));
    end
  endtask

  // Search the other grid of every second code from the same base
  task automatic start_grid(input logic [3:0] base, input logic odd);
    base_q     <= base;
    odd_q      <= odd;
    phase_q    <= Anchor;
    second_q   <= 1'b0;
    length_q   <= '0;
    passed_q   <= '0;
    failed_q   <= '0;
    probe_q    <= base;
    measured_q <= 1'b0;
    measure(probe_code(base, odd));
  endtask

  task automatic start_search(input logic [3:0] base, input logic odd);
    base_q          <= base;
    odd_q           <= odd;
    base_odd_q      <= odd;
    phase_q         <= Anchor;
    second_q        <= 1'b0;
    length_q        <= '0;
    passed_q        <= '0;
    failed_q        <= '0;
    tried_q         <= '0;
    any_pass_q      <= 1'b0;
    suspect_valid_q <= 1'b0;
    rescan_q        <= 1'b0;
    probe_q         <= base;
    measured_q      <= 1'b0;
    measure(probe_code(base, odd));
  endtask

  task automatic record_row(input logic [27:0] row);
    shmoo_we_o    <= 1'b1;
    shmoo_level_o <= tx_level_o;
    shmoo_row_o   <= row;
  endtask

  // Give up a level and raise the data level
  task automatic next_level(input logic [27:0] row, input logic [7:0] mask);
    record_row(row);
    excluded_q  <= '0;
    margin_ok_q <= 1'b0;
    toggled_q   <= '0;
    if (tx_level_o == 4'd15) begin
      fail_with(CauseNoLevel, {1'b0, lowest(mask)});
    end else begin
      tx_level_o <= tx_level_o + 4'd1;
      state_q    <= LevelSet;
      timer_q    <= 12'(ApplyClocks);
    end
  endtask

  // Take a code of the centre scan from the data step, or measure it
  task automatic centre_probe(input logic [4:0] code, input logic [27:0] row, input logic [27:0] known);
    code_q <= code;
    if (known[code]) begin
      result_q <= row[code];
      state_q  <= CentreJudge;
    end else begin
      measure(code);
    end
  endtask

  // Start the centre scan, keeping the codes the data step measured at this level
  task automatic start_centre(input logic [27:0] row, input logic [27:0] known);
    record_row(row);
    enter_step(StepCentre);
    row_q      <= row;
    known_q    <= known;
    run_q      <= '0;
    best_q     <= '0;
    best_end_q <= '0;
    lead_q     <= '0;
    broken_q   <= 1'b0;
    centre_probe(5'd0, row, known);
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= Idle;
      step_q            <= '0;
      cause_q           <= '0;
      index_q           <= '0;
      done_q            <= 1'b0;
      fail_q            <= 1'b0;
      timer_q           <= '0;
      step_clocks_q     <= '0;
      clocks_o          <= '0;
      trained_q         <= {9{5'd16}};
      margin_q          <= '0;
      code_q            <= '0;
      rescan_q          <= 1'b0;
      toggled_q         <= '0;
      toggles_q         <= '0;
      toggle_seen_q     <= 1'b0;
      trim_start_o      <= 1'b0;
      check_clear_o     <= 1'b0;
      tx_idle_o         <= 1'b1;
      track_hold_o      <= 1'b1;
      framing_o         <= 1'b0;
      frame_phase_q     <= '0;
      tx_level_o        <= '0;
      clk_level_o       <= '0;
      pi_code_o         <= '0;
      slip_o            <= '0;
      delay_o           <= '0;
      polarity_o        <= '0;
      shmoo_we_o        <= 1'b0;
      shmoo_level_o     <= '0;
      shmoo_row_o       <= '0;
      excluded_q        <= '0;
      phase_q           <= Anchor;
      second_q          <= 1'b0;
      base_q            <= '0;
      probe_q           <= '0;
      low_q             <= '0;
      length_q          <= '0;
      passed_q          <= '0;
      failed_q          <= '0;
      result_q          <= 1'b0;
      excluded_result_q <= 1'b0;
      measured_q        <= 1'b0;
      mask_q            <= '0;
      last_mask_q       <= '0;
      any_pass_q        <= 1'b0;
      suspect_valid_q   <= 1'b0;
      suspect_q         <= '0;
      cleared_q         <= '0;
      memo_valid_q      <= 1'b0;
      margin_first_q    <= 1'b0;
      margin_ok_q       <= 1'b0;
      memo_q            <= '0;
      memo_odd_q        <= 1'b0;
      odd_q             <= 1'b0;
      base_odd_q        <= 1'b0;
      tried_q           <= '0;
      row_q             <= '0;
      known_q           <= '0;
      run_q             <= '0;
      best_q            <= '0;
      best_end_q        <= '0;
      lead_q            <= '0;
      broken_q          <= 1'b0;
      previous_q        <= '0;
      found_q           <= '0;
      seen_q            <= '0;
      offset_q          <= '0;
      word_phase_q      <= '0;
      word_index_q      <= '0;
      frame_words_q     <= '0;
      marker_seen_q     <= 1'b0;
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
                trained_q <= trim_code_i;
                state_q   <= ClockPreset;
                timer_q   <= 12'(PresetClocks);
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
                trained_q[7:0] <= trim_code_i[7:0];
                state_q        <= LevelSet;
                timer_q        <= 12'(ApplyClocks);
                tx_level_o     <= (clk_level_o > 4'd2) ? clk_level_o - 4'd2 : 4'd1;
                memo_valid_q   <= 1'b0;
                margin_ok_q    <= 1'b0;
                excluded_q     <= '0;
                cleared_q      <= '0;
                toggled_q      <= '0;
                enter_step(StepData);
              end
            end
          end

          // Data level applied at the far die: check the margin at the last centre first, or search
          LevelSet: begin
            if (timer_q == 12'd0) begin
              row_q <= '0;
              if (memo_valid_q) begin
                margin_first_q <= 1'b1;
                margin_q       <= 2'd1;
                measure(probe_code(memo_q, memo_odd_q));
              end else begin
                start_search(4'd0, 1'b0);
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
            end
          end

          CodeMeasure: begin
            if (any_error || all_filled || timer_q == 12'd0) begin
              if (no_words) begin
                fail_with(CauseNoWords, 4'd0);
              end else begin
                result_q          <= !any_error && all_filled;
                excluded_result_q <= excluded_passed;
                measured_q        <= 1'b1;
                mask_q            <= any_error ? (errored & watched) : (~filled & watched);
                if (step_q == StepCentre)  state_q <= CentreJudge;
                else if (margin_q != 2'd0) state_q <= MarginJudge;
                else                       state_q <= ScanJudge;
              end
            end
          end

          // Follow the search from the probe just judged
          ScanJudge: begin
            if (rescan_q) begin
              row_q      <= '0;
              excluded_q <= '0;
              start_search(base_q, base_odd_q);
            end else begin
              passed_q <= passed_now;
              failed_q <= failed_now;
              if (excluded_q == 8'd0) row_q <= row_now;
              if (result_q) any_pass_q <= 1'b1;
              if (suspect_new) begin
                suspect_valid_q <= 1'b1;
                suspect_q       <= suspect_lane;
              end
              if (measured_q && !result_q) last_mask_q <= mask_q;

              if (excluded_q != 8'd0 && result_q && measured_q && excluded_result_q) begin
                // The lane set aside passes here too, so it is not stuck
                cleared_q <= cleared_q | excluded_q;
                next_level(row_q, last_mask_q);
              end else if (run_found && excluded_q != 8'd0) begin
                fail_with(CauseStuck, {1'b0, lowest(excluded_q)});
              end else if (run_found && margin_ok_q) begin
                start_centre(row_now, tried_q | spread(passed_now | failed_now, odd_q));
              end else if (run_found) begin
                margin_first_q <= 1'b0;
                margin_q       <= 2'd1;
                measure(probe_code(probe_add(run_low, 4'(RunProbes / 2)), odd_q));
              end else if (run_dead && stuck_suspected) begin
                // Every other lane may pass: search again without the suspected lane
                excluded_q <= 8'(1) << suspect_lane;
                start_search(base_q, base_odd_q);
              end else if (run_dead && other_grid) begin
                // An eye of 13 codes that starts on an odd code holds only six even ones
                tried_q <= tried_q | spread(passed_now | failed_now, odd_q);
                start_grid(base_q, !odd_q);
              end else if (run_dead) begin
                next_level(row_now, (measured_q && !result_q) ? mask_q : last_mask_q);
              end else begin
                phase_q  <= next_phase;
                second_q <= next_second;
                low_q    <= run_low;
                if (phase_q == Anchor) length_q <= result_q ? 3'd1 : 3'd0;
                else if (result_q)     length_q <= length_q + 3'd1;
                probe(next_probe, passed_now, failed_now);
              end
            end
          end

          // Margin at trim +2, then -2
          MarginJudge: begin
            if (!result_q) begin
              margin_q    <= '0;
              last_mask_q <= mask_q;
              if (!margin_first_q) begin
                memo_valid_q <= 1'b1;
                memo_q       <= pi_code_o[4:1];
                memo_odd_q   <= pi_code_o[0];
              end
              next_level(row_q, mask_q);
            end else if (margin_q == 2'd1) begin
              margin_q <= 2'd2;
              measure(pi_code_o);
            end else begin
              margin_q <= '0;
              if (margin_first_q) begin
                margin_ok_q <= 1'b1;
                start_search(memo_q, memo_odd_q);
              end else begin
                start_centre(row_q, tried_q | spread(passed_q | failed_q, odd_q));
              end
            end
          end

          // Full scan modulo 28 at the chosen level
          CentreJudge: begin
            row_q[code_q] <= result_q;
            if (result_q) begin
              run_q <= run_q + 5'd1;
              if (run_q + 5'd1 > best_q) begin
                best_q     <= run_q + 5'd1;
                best_end_q <= code_q;
              end
              if (!broken_q) lead_q <= lead_q + 5'd1;
            end else begin
              run_q    <= '0;
              broken_q <= 1'b1;
            end
            if (code_q == 5'(Codes - 1)) state_q <= CentreEnd;
            else                         centre_probe(code_q + 5'd1, row_q, known_q);
          end

          // Centre both groups on the codes that pass on every lane
          CentreEnd: begin
            record_row(row_q);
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
              previous_q    <= word_i;
              word_index_q  <= word_index_q + 2'd1;
              frame_words_q <= frame_words_q + 4'd1;
              for (int n = 0; n < 8; n++) begin
                if (match_any[n] && !found_q[n]) begin
                  if (seen_q[n] && offset_q[n] == match_offset[n] && word_phase_q[n] == word_index_q) begin
                    found_q[n] <= 1'b1;
                  end else begin
                    seen_q[n]   <= 1'b1;
                    offset_q[n] <= match_offset[n];
                    word_phase_q[n]  <= word_index_q;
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

endmodule
