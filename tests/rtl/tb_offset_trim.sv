// Comparator offset trim
`timescale 1ps/1fs

module tb_offset_trim;

  logic            clk = 1'b0;
  logic            rst_n = 1'b1;
  logic            start = 1'b0;
  logic [8:0]      mask = 9'h1ff;
  logic [8:0]      cmp = '0;
  logic [8:0][4:0] trim;
  logic            busy, done, fail;
  logic [3:0]      index;
  int              failures = 0;

  offset_trim #(.SettleClocks(6)) u_dut (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .start_i (start),
    .mask_i  (mask),
    .cmp_i   (cmp),
    .trim_o  (trim),
    .busy_o  (busy),
    .done_o  (done),
    .fail_o  (fail),
    .index_o (index)
  );

  always #1000 clk = ~clk;

  // Comparators with 10 mV hysteresis and a 4 mV trim step at 0 V input, one word clock late; a higher
  // code raises the threshold
  real offset_mv [9], hysteresis_mv [9], reread_up_mv [9], reread_down_mv [9];
  int  stuck [9];
  bit  changed = 1'b0;
  bit  rereading_up, rereading_down;

  // Noise on the second reads at and next to each trip
  assign rereading_up   = (u_dut.state_q == u_dut.BelowReset) || (u_dut.state_q == u_dut.BelowProbe) ||
                          (u_dut.state_q == u_dut.UpAgain);
  assign rereading_down = (u_dut.state_q == u_dut.AboveReset) || (u_dut.state_q == u_dut.AboveProbe) ||
                          (u_dut.state_q == u_dut.DownAgain);

  always @(trim or changed) begin
    #2000;
    for (int c = 0; c < 9; c++) begin
      real v;
      v = -(offset_mv[c] + 4.0 * ($itor(trim[c]) - 16.0)) + (rereading_up ? reread_up_mv[c] : 0.0)
          + (rereading_down ? reread_down_mv[c] : 0.0);
      if (stuck[c] == 1)      cmp[c] = 1'b0;
      else if (stuck[c] == 2) cmp[c] = 1'b1;
      else if (v > hysteresis_mv[c])  cmp[c] = 1'b1;
      else if (v < -hysteresis_mv[c]) cmp[c] = 1'b0;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("  FAIL %s", what);
    end else begin
      $display("  ok   %s", what);
    end
  endtask

  int clocks;

  task automatic run_trim();
    changed = ~changed;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 1;
    while (busy) begin
      @(negedge clk);
      clocks++;
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #1500 rst_n = 1'b1;

    // Offsets spread over the range, both signs
    $display("nine comparators from -48 to +48 mV");
    for (int c = 0; c < 9; c++) begin
      offset_mv[c]     = -48.0 + 12.0 * c + 0.7;
      hysteresis_mv[c] = 10.0;
      reread_up_mv[c]   = 0.0;
      reread_down_mv[c] = 0.0;
      stuck[c]         = 0;
    end
    run_trim();
    check(done && !fail, $sformatf("done after %0d word clocks", clocks));
    check(clocks <= 220, "within the trim step with the 20 clocks of sideband before it");
    for (int c = 0; c < 9; c++) begin
      real residual;
      residual = offset_mv[c] + 4.0 * ($itor(trim[c]) - 16.0);
      check(residual <= 4.0 && residual >= -4.0,
            $sformatf("comparator %0d: offset %5.1f mV, code %0d, residual %5.1f mV", c, offset_mv[c], trim[c], residual));
    end

    // A comparator beyond the range fails with its own index
    $display("comparator 5 at +75 mV");
    offset_mv[5] = 75.0;
    run_trim();
    check(fail && !done && index == 4'd5, $sformatf("fail %0d, index %0d", fail, index));

    $display("comparators 2 and 7 at -75 mV");
    offset_mv[5] = 12.0;
    offset_mv[2] = -75.0;
    offset_mv[7] = -75.0;
    run_trim();
    check(fail && !done && index == 4'd2, $sformatf("fail %0d, lowest index %0d", fail, index));

    // Inside the hysteresis at code 0: the search would end at a rail code
    $display("comparator 1 at +70 mV, trips up at code 1");
    offset_mv[2] = 0.0;
    offset_mv[7] = 0.0;
    offset_mv[1] = 70.0;
    run_trim();
    check(fail && !done && index == 4'd1, $sformatf("fail %0d, index %0d, never done at a rail code", fail, index));

    // Both rail reads pass, but the trips fall on codes 0 and 1
    $display("comparator 3 at +62 mV with 1 mV hysteresis, midpoint at code 0");
    offset_mv[1]     = 0.0;
    offset_mv[3]     = 62.0;
    hysteresis_mv[3] = 1.0;
    run_trim();
    check(fail && !done && index == 4'd3, $sformatf("fail %0d, index %0d, never done at a rail code", fail, index));
    offset_mv[3]     = 0.0;
    hysteresis_mv[3] = 10.0;

    $display("clock comparator stuck high, then stuck low");
    offset_mv[1] = 0.0;
    stuck[8] = 2;
    run_trim();
    check(fail && index == 4'd8, $sformatf("stuck high: fail %0d, index %0d", fail, index));
    stuck[8] = 1;
    run_trim();
    check(fail && index == 4'd8, $sformatf("stuck low: fail %0d, index %0d", fail, index));

    // The second pass trims the data comparators alone, while the clock comparator toggles
    $display("data comparators alone, clock comparator stuck high");
    stuck[8] = 2;
    mask = 9'h0ff;
    for (int c = 0; c < 8; c++) offset_mv[c] = 40.0 - 11.0 * c + 0.3;
    run_trim();
    check(done && !fail, $sformatf("done after %0d word clocks", clocks));
    for (int c = 0; c < 8; c++) begin
      real residual;
      residual = offset_mv[c] + 4.0 * ($itor(trim[c]) - 16.0);
      check(residual <= 4.0 && residual >= -4.0,
            $sformatf("comparator %0d: offset %5.1f mV, code %0d, residual %5.1f mV", c, offset_mv[c], trim[c], residual));
    end

    $display("data comparator 6 at -80 mV, clock comparator stuck low");
    stuck[8] = 1;
    offset_mv[6] = -80.0;
    run_trim();
    check(fail && !done && index == 4'd6, $sformatf("fail %0d, index %0d", fail, index));

    // Midpoints halfway between two codes go to the even code, up for some offsets and down for others
    $display("midpoints at 15.5, 16.5, 14.5 and 17.5 round to the even code");
    mask     = 9'h1ff;
    stuck[8] = 0;
    for (int c = 0; c < 9; c++) offset_mv[c] = 0.7;
    offset_mv[0] = 2.0;
    offset_mv[1] = -2.0;
    offset_mv[2] = 6.0;
    offset_mv[3] = -6.0;
    run_trim();
    check(done && !fail, $sformatf("done after %0d word clocks", clocks));
    check(trim[0] == 5'd16, $sformatf("comparator 0 at +2 mV: code %0d, expected 16", trim[0]));
    check(trim[1] == 5'd16, $sformatf("comparator 1 at -2 mV: code %0d, expected 16", trim[1]));
    check(trim[2] == 5'd14, $sformatf("comparator 2 at +6 mV: code %0d, expected 14", trim[2]));
    check(trim[3] == 5'd18, $sformatf("comparator 3 at -6 mV: code %0d, expected 18", trim[3]));

    // A second read that trips next to one trip moves the midpoint a quarter code towards it
    $display("midpoints at 15.5 and 16.5 with a trip one code further on the second read");
    reread_up_mv   = '{-2.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    reread_down_mv = '{-2.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    run_trim();
    check(done && !fail, $sformatf("done after %0d word clocks", clocks));
    check(trim[0] == 5'd15, $sformatf("comparator 0 at +2 mV, low trip again one code lower: code %0d, expected 15",
                                      trim[0]));
    check(trim[1] == 5'd17, $sformatf("comparator 1 at -2 mV, high trip again one code higher: code %0d, expected 17",
                                      trim[1]));

    // A second read that does not trip at a trip code moves the midpoint a quarter code away from it
    $display("midpoints at 16.5 and 15.5 with no trip at one trip code on the second read");
    reread_up_mv   = '{4.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    reread_down_mv = '{0.0, -4.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    offset_mv[0] = -2.0;
    offset_mv[1] = 2.0;
    run_trim();
    check(done && !fail, $sformatf("done after %0d word clocks", clocks));
    check(trim[0] == 5'd17, $sformatf("comparator 0 at -2 mV, low trip held at its code: code %0d, expected 17",
                                      trim[0]));
    check(trim[1] == 5'd15, $sformatf("comparator 1 at +2 mV, high trip held at its code: code %0d, expected 15",
                                      trim[1]));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
