// PRBS generator and checker
`timescale 1ps/1fs

module tb_prbs;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        load = 1'b0, prbs31 = 1'b0, clear = 1'b0, valid = 1'b1;
  logic [15:0] word, received;
  logic [15:0] errors;
  int          words;
  logic        inverted;
  logic [15:0] flip = '0;
  int          mode = 0;
  int          failures = 0;

  prbs_gen u_gen (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .load_i   (load),
    .prbs31_i (prbs31),
    .seed_i   (31'h2545f491),
    .word_o   (word)
  );

  // Received word: as sent, inverted, or stuck, with chosen bits flipped
  always_comb begin
    case (mode)
      1:       received = ~word ^ flip;
      2:       received = 16'h0000;
      3:       received = 16'hffff;
      default: received = word ^ flip;
    endcase
  end

  prbs_check u_check (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .prbs31_i   (prbs31),
    .valid_i    (valid),
    .word_i     (received),
    .clear_i    (clear),
    .errors_o   (errors),
    .inverted_o (inverted)
  );

  always #1000 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("  FAIL %s", what);
    end else begin
      $display("  ok   %s", what);
    end
  endtask

  // Collect sent bits, first bit of each word first
  bit stream [4096];
  int stream_length;

  task automatic collect(input int count);
    stream_length = 0;
    repeat (count) begin
      @(posedge clk);
      #1;
      for (int b = 15; b >= 0; b--) stream[stream_length++] = word[b];
    end
  endtask

  // Words since the last clear, as the slice counts them for every lane at once
  always @(posedge clk) begin
    if (clear) words <= 0;
    else if (valid) words <= words + 1;
  end

  task automatic clear_counts();
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
  endtask

  int inverted_pulses;
  always @(posedge clk) if (inverted) inverted_pulses++;

  initial begin
    int bad, ones, zero_run, one_run, longest_zeros, longest_ones, period;

    #100 rst_n = 1'b0;
    #1500 rst_n = 1'b1;

    // Generator against the recurrence of each polynomial
    foreach (stream[i]) stream[i] = 1'b0;
    for (int pattern = 0; pattern < 2; pattern++) begin
      int first, second, length;
      prbs31 = (pattern == 1);
      first  = prbs31 ? 31 : 7;
      second = prbs31 ? 28 : 6;
      $display("%s generator", prbs31 ? "PRBS31" : "PRBS7");
      repeat (3) @(posedge clk);
      collect(250);
      length = stream_length;
      bad = 0;
      for (int n = 31; n < length; n++) if (stream[n] != (stream[n-first] ^ stream[n-second])) bad++;
      check(bad == 0, $sformatf("%0d bits follow x^%0d + x^%0d + 1 (%0d do not)", length, first, second, bad));
      ones = 0; zero_run = 0; one_run = 0; longest_zeros = 0; longest_ones = 0;
      for (int n = 0; n < length; n++) begin
        if (stream[n]) begin ones++; one_run++; zero_run = 0; end
        else begin zero_run++; one_run = 0; end
        if (zero_run > longest_zeros) longest_zeros = zero_run;
        if (one_run > longest_ones) longest_ones = one_run;
      end
      if (!prbs31) begin
        period = 0;
        for (int p = 1; p < 200 && period == 0; p++) begin
          bit same;
          same = 1'b1;
          for (int n = 0; n < 500; n++) if (stream[n] != stream[n+p]) same = 1'b0;
          if (same) period = p;
        end
        check(period == 127, $sformatf("period %0d bits", period));
        check(longest_ones == 7 && longest_zeros == 6,
              $sformatf("longest runs %0d ones and %0d zeros", longest_ones, longest_zeros));
      end else begin
        check(ones > 1900 && ones < 2100, $sformatf("%0d ones in %0d bits", ones, length));
        check(longest_zeros < 31 && longest_ones < 32,
              $sformatf("longest runs %0d ones and %0d zeros", longest_ones, longest_zeros));
      end

      // Checker on the clean pattern
      $display("%s checker", prbs31 ? "PRBS31" : "PRBS7");
      mode = 0;
      clear_counts();
      repeat (100) @(posedge clk);
      #1;
      check(errors == 0 && words >= 99, $sformatf("clean pattern: %0d errors in %0d words", errors, words));

      // One flipped bit counts at itself and at both taps that use it
      clear_counts();
      @(negedge clk) flip = 16'h0100;
      @(negedge clk) flip = 16'h0000;
      repeat (40) @(posedge clk);
      #1;
      check(errors == 3, $sformatf("one flipped bit gives %0d errors", errors));

      // Inverted pattern
      inverted_pulses = 0;
      mode = 1;
      repeat (20) @(posedge clk);
      check(inverted_pulses >= 5, $sformatf("inverted pattern flagged %0d times in 20 words", inverted_pulses));
      mode = 0;
      repeat (4) @(posedge clk);
      inverted_pulses = 0;
      repeat (20) @(posedge clk);
      check(inverted_pulses == 0, "clean pattern never flagged");

      // Stuck lanes count errors both ways, including after polarity correction
      clear_counts();
      mode = 2;
      repeat (20) @(posedge clk);
      #1;
      check(errors > 16 * 8, $sformatf("stuck low: %0d errors in 20 words", errors));
      clear_counts();
      inverted_pulses = 0;
      mode = 3;
      repeat (20) @(posedge clk);
      #1;
      check(errors > 16 * 8, $sformatf("stuck high: %0d errors in 20 words", errors));
      check(inverted_pulses == 0, $sformatf("stuck high never read as inverted (%0d flags)", inverted_pulses));
      mode = 0;
      repeat (4) @(posedge clk);
    end

    // Run limits exactly at the legal lengths
    $display("run limits");
    prbs31 = 1'b0;
    force u_check.word_i = 16'b1111111000000100;
    force u_check.history_q = 31'h12345680;
    @(negedge clk);
    check(u_check.run_error == 16'h0000, $sformatf("seven ones and six zeros pass (%b)", u_check.run_error));
    force u_check.word_i = 16'b1111111100000001;
    #1;
    check(u_check.run_error == 16'b0000000100000010, $sformatf("eighth one and seventh zero flagged (%b)", u_check.run_error));
    force u_check.history_q = 31'h12345681;
    force u_check.word_i = 16'b0100000001000000;
    #1;
    check(u_check.run_error == 16'b0000000010000000, $sformatf("only the seventh zero of a run flagged (%b)", u_check.run_error));
    prbs31 = 1'b1;
    force u_check.history_q = 31'h0000ffff;
    force u_check.word_i = 16'hffff;
    #1;
    check(u_check.run_error == 16'h0001, $sformatf("PRBS31: 32nd one flagged, 31st not (%b)", u_check.run_error));
    force u_check.history_q = 31'h00008000;
    force u_check.word_i = 16'h0000;
    #1;
    check(u_check.run_error == 16'h0001, $sformatf("PRBS31: 31st zero flagged, 30th not (%b)", u_check.run_error));
    release u_check.word_i;
    release u_check.history_q;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
