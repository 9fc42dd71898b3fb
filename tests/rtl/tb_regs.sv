// Register block
`timescale 1ps/1fs

module tb_regs;

  import slice_pkg::*;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             bus_we = 1'b0, bus_re = 1'b0;
  logic [5:0]       bus_addr = '0;
  logic [15:0]      bus_wdata = '0;
  logic [15:0]      bus_rdata;
  logic             start, clear, prbs31, tx_idle, track_hold, polarity_override;
  logic             busy = 1'b0;
  logic [3:0]       tx_level, clk_level;
  logic [4:0]       pi_code;
  logic [8:0][4:0]  trim;
  logic [7:0][3:0]  slip;
  logic [7:0][1:0]  delay;
  logic [7:0]       polarity;
  logic [7:0][15:0] errors;
  logic [15:0]      words = 16'h0a5e;
  logic             shmoo_we = 1'b0, shmoo_centre = 1'b0;
  logic [3:0]       shmoo_level = '0;
  logic [27:0]      shmoo_row;
  int               failures = 0;

  for (genvar n = 0; n < 8; n++) begin : g_counts
    assign errors[n] = 16'h0e00 + 16'(n);
  end

  regs u_dut (
    .clk_i               (clk),
    .rst_ni              (rst_n),
    .bus_we_i            (bus_we),
    .bus_re_i            (bus_re),
    .bus_addr_i          (bus_addr),
    .bus_wdata_i         (bus_wdata),
    .bus_rdata_o         (bus_rdata),
    .start_o             (start),
    .clear_o             (clear),
    .prbs31_o            (prbs31),
    .tx_idle_o           (tx_idle),
    .track_hold_o        (track_hold),
    .polarity_override_o (polarity_override),
    .train_busy_i        (busy),
    .train_tx_idle_i     (1'b0),
    .train_track_hold_i  (1'b0),
    .train_tx_level_i    (4'd9),
    .train_clk_level_i   (4'd11),
    .train_pi_code_i     (5'd21),
    .train_trim_i        ({9{5'd7}}),
    .train_slip_i        ({8{4'd5}}),
    .train_delay_i       ({8{2'd2}}),
    .train_polarity_i    (8'h5a),
    .tx_level_o          (tx_level),
    .clk_level_o         (clk_level),
    .pi_code_o           (pi_code),
    .trim_o              (trim),
    .slip_o              (slip),
    .delay_o             (delay),
    .polarity_o          (polarity),
    .status_i            (16'ha5c0),
    .clocks_i            (16'd2345),
    .errors_i            (errors),
    .words_i             (words),
    .shmoo_we_i          (shmoo_we),
    .shmoo_centre_i      (shmoo_centre),
    .shmoo_level_i       (shmoo_level),
    .shmoo_row_i         (shmoo_row)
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

  task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
    @(negedge clk);
    bus_we = 1'b1; bus_addr = addr; bus_wdata = data;
    @(negedge clk);
    bus_we = 1'b0;
  endtask

  // Read data is valid the clock after the strobe
  task automatic read_reg(input logic [5:0] addr, output logic [15:0] data);
    @(negedge clk);
    bus_re = 1'b1; bus_addr = addr;
    @(posedge clk);
    #1;
    bus_re = 1'b0;
    data = bus_rdata;
  endtask

  task automatic expect_reg(input logic [5:0] addr, input logic [15:0] expected, input string name);
    logic [15:0] value;
    read_reg(addr, value);
    check(value === expected, $sformatf("%-12s at %h reads %h (expected %h)", name, addr, value, expected));
  endtask

  initial begin
    logic [15:0] value;
    #100 rst_n = 1'b0;
    #1500 rst_n = 1'b1;

    $display("reset values");
    expect_reg(AddrCtrl, 16'h000c, "ctrl");
    expect_reg(AddrTrimClk, 16'h0010, "trim_clk");
    expect_reg(AddrTrimData + 6'd3, 16'h0010, "trim_data3");
    check(tx_idle && track_hold, "transmitters idle and windows held after reset");

    $display("write and read back");
    write_reg(AddrCtrl, 16'h0012);
    expect_reg(AddrCtrl, 16'h0012, "ctrl");
    check(prbs31 && !tx_idle && !track_hold && polarity_override, "ctrl fields reach their outputs");
    write_reg(AddrTxLevel, 16'h0007); expect_reg(AddrTxLevel, 16'h0007, "tx_level");
    write_reg(AddrClkLevel, 16'h000c); expect_reg(AddrClkLevel, 16'h000c, "clk_level");
    write_reg(AddrPiCode, 16'h001b); expect_reg(AddrPiCode, 16'h001b, "pi_code");
    write_reg(AddrTrimClk, 16'h0003); expect_reg(AddrTrimClk, 16'h0003, "trim_clk");
    for (int n = 0; n < 8; n++) begin
      write_reg(AddrTrimData + 6'(n), 16'(n + 20));
      write_reg(AddrSlip + 6'(n), 16'h0100 * (n % 2) + 16'h0010 * (n % 4) + 16'(n));
    end
    for (int n = 0; n < 8; n++) begin
      expect_reg(AddrTrimData + 6'(n), 16'(n + 20), $sformatf("trim_data%0d", n));
      expect_reg(AddrSlip + 6'(n), 16'h0100 * (n % 2) + 16'h0010 * (n % 4) + 16'(n), $sformatf("slip%0d", n));
    end
    check(tx_level == 4'd7 && clk_level == 4'd12 && pi_code == 5'd27 && trim[8] == 5'd3 && trim[5] == 5'd25,
          "settings reach their outputs");
    check(slip[6] == 4'd6 && delay[6] == 2'd2 && polarity == 8'haa, "slip, delay and polarity reach their outputs");

    $display("read-only registers");
    expect_reg(AddrStatus, 16'ha5c0, "status");
    expect_reg(AddrClocks, 16'd2345, "clocks");
    for (int n = 0; n < 8; n++) begin
      expect_reg(AddrErrors + 6'(n), 16'h0e00 + 16'(n), $sformatf("errors%0d", n));
      expect_reg(AddrWords + 6'(n), 16'h0a5e, $sformatf("words%0d, the shared count", n));
    end
    write_reg(AddrStatus, 16'hffff);
    expect_reg(AddrStatus, 16'ha5c0, "status after a write");
    expect_reg(6'h3f, 16'h0000, "unused");

    $display("start and clear pulses");
    fork
      write_reg(AddrCtrl, 16'h0021);
      begin
        int starts, clears;
        starts = 0; clears = 0;
        repeat (4) begin
          @(posedge clk);
          #1;
          if (start) starts++;
          if (clear) clears++;
        end
        check(starts == 1 && clears == 1, $sformatf("one start and one clear pulse (%0d, %0d)", starts, clears));
      end
    join
    expect_reg(AddrCtrl, 16'h0000, "ctrl, pulses not stored");

    $display("training owns the settings while busy");
    @(negedge clk) busy = 1'b1;
    write_reg(AddrTxLevel, 16'h0003);
    @(negedge clk);
    check(tx_level == 4'd9 && clk_level == 4'd11 && pi_code == 5'd21 && trim[2] == 5'd7 && slip[4] == 4'd5
          && delay[1] == 2'd2 && polarity == 8'h5a && !tx_idle && !track_hold, "training values on the outputs");
    @(negedge clk) busy = 1'b0;
    expect_reg(AddrTxLevel, 16'h0009, "tx_level after training");

    // The row input is unknown until training records one, as the logic leaves it without reset
    $display("shmoo rows");
    expect_reg(AddrShmooCount, 16'h0000, "shmoo_count before a row");
    expect_reg(AddrShmooLow, 16'h0000, "shmoo_low before a row");
    expect_reg(AddrShmooHigh, 16'h0000, "shmoo_high before a row");
    @(negedge clk);
    shmoo_we = 1'b1; shmoo_level = 4'd6; shmoo_row = 28'hbcd_1234;
    @(negedge clk);
    shmoo_we = 1'b0;
    expect_reg(AddrShmooCount, 16'h0001, "shmoo_count after one row");
    expect_reg(AddrShmooLow, 16'h1234, "level 6 row, codes 0-15");
    shmoo_level = 4'd9; shmoo_row = 28'h0ff_f000;
    expect_reg(AddrShmooHigh, 16'h6bcd, "level 6 row, codes 16-27 held by its low half's read");
    @(negedge clk);
    shmoo_we = 1'b1;
    @(negedge clk);
    shmoo_we = 1'b0;
    expect_reg(AddrShmooLow, 16'hf000, "level 9 row, codes 0-15");
    expect_reg(AddrShmooHigh, 16'h90ff, "level 9 row, codes 16-27");
    @(negedge clk);
    shmoo_we = 1'b1; shmoo_centre = 1'b1; shmoo_row = 28'h0f0_00ff;
    @(negedge clk);
    shmoo_we = 1'b0; shmoo_centre = 1'b0;
    expect_reg(AddrShmooCount, 16'h8003, "shmoo_count after the centre row");
    expect_reg(AddrShmooLow, 16'h00ff, "centre row, codes 0-15");
    expect_reg(AddrShmooHigh, 16'h90f0, "centre row, codes 16-27");
    expect_reg(AddrShmooTried, 16'h0240, "shmoo_tried, levels of the data rows only");
    write_reg(AddrCtrl, 16'h0001);
    expect_reg(AddrShmooCount, 16'h0000, "shmoo_count cleared by start");
    expect_reg(AddrShmooHigh, 16'h0000, "shmoo_high cleared by start");
    expect_reg(AddrShmooTried, 16'h0000, "shmoo_tried cleared by start");
    expect_reg(AddrShmooLow, 16'h0000, "shmoo_low reads 0 until a row is recorded");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
