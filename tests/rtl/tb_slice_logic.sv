// Slice logic closed around a behavioural link
`timescale 1ps/1fs

module tb_slice_logic;

  localparam int Sideband = 16;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             bus_we = 1'b0, bus_re = 1'b0;
  logic [5:0]       bus_addr = '0;
  logic [15:0]      bus_wdata = '0;
  logic [15:0]      bus_rdata;
  logic [7:0][15:0] tx_word;
  logic [3:0]       tx_level, clk_level;
  logic             tx_idle, track_hold;
  logic [8:0][4:0]  trim;
  logic [4:0]       pi_code;
  logic [8:0]       cmp = '0;
  logic             rx_clk = 1'b0;
  logic [7:0][7:0]  rx_byte;
  logic [63:0]      rx_flat = '0;

  assign rx_byte = rx_flat;
  logic [15:0]      status;

  slice_logic u_dut (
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

  always #1000 clk = ~clk;

  // Link conditions of each case
  real    offset_mv [9];
  int     clock_need, data_need [8], eye_centre [8], eye_half [8];
  int     stuck [8];
  bit     face_down, clock_absent;
  int     skew_bits [8];
  int     failures = 0;
  longint cycle = 0;

  // Sideband to the transmitting die
  logic [7:0][15:0] word_line [Sideband];
  logic [3:0]       level_line [Sideband], clock_line [Sideband];
  logic             idle_line [Sideband];
  logic [7:0][15:0] applied_word;
  logic [3:0]       applied_level, applied_clock;
  logic             applied_idle;

  assign applied_word  = word_line[Sideband-1];
  assign applied_level = level_line[Sideband-1];
  assign applied_clock = clock_line[Sideband-1];
  assign applied_idle  = idle_line[Sideband-1];

  logic [127:0] applied_flat;
  assign applied_flat = applied_word;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    for (int i = Sideband - 1; i > 0; i--) begin
      word_line[i]  <= word_line[i-1];
      level_line[i] <= level_line[i-1];
      clock_line[i] <= clock_line[i-1];
      idle_line[i]  <= idle_line[i-1];
    end
    word_line[0]  <= tx_word;
    level_line[0] <= tx_level;
    clock_line[0] <= clk_level;
    idle_line[0]  <= tx_idle;
  end

  // Comparators with 10 mV hysteresis and a 4 mV trim step, input at 0 V; a higher code raises the
  // threshold
  bit link_changed = 1'b0;

  always @(trim or link_changed) begin
    #100;
    for (int c = 0; c < 9; c++) begin
      real v;
      v = -(offset_mv[c] + 4.0 * ($itor(trim[c]) - 16.0));
      if (v > 10.0) cmp[c] = 1'b1;
      else if (v < -10.0) cmp[c] = 1'b0;
    end
  end

  // Forwarded clock
  logic clock_runs;
  assign clock_runs = !clock_absent && !applied_idle && (applied_clock >= 4'(clock_need));

  initial begin
    forever begin
      #500;
      if (clock_runs) rx_clk = ~rx_clk;
      else rx_clk = 1'b0;
    end
  end

  // Received bits of each lane, queued between the word clock and the byte clock
  bit lane_bits [8][1024];
  logic [31:0] noise;
  int bits_head [8], bits_tail [8];

  task automatic push_bit(input int n, input bit value);
    lane_bits[n][bits_tail[n] % 1024] = value;
    bits_tail[n]++;
  endtask

  function automatic int code_distance(int a, int b);
    int d;
    d = (a - b + 28) % 28;
    return (d > 14) ? 28 - d : d;
  endfunction

  function automatic bit lane_good(int n);
    int ideal, shift, need;
    ideal = 16 - $rtoi(offset_mv[n] / 4.0);
    shift = int'(trim[n]) - ideal;
    need  = data_need[n] + ((shift >= 2 || shift <= -2) ? 1 : 0);
    return (int'(applied_level) >= need)
           && (code_distance(int'(pi_code), eye_centre[n]) <= eye_half[n] + int'(applied_level) - need);
  endfunction

  always @(posedge clk) begin
    if (clock_runs) begin
      for (int n = 0; n < 8; n++) begin
        bit good;
        good = lane_good(n);
        if (!good) noise = $urandom;
        for (int b = 15; b >= 0; b--) begin
          bit value;
          value = applied_idle ? 1'b0 : applied_flat[n*16 + b];
          if (!good) value = noise[b];
          if (stuck[n] == 1) value = 1'b0;
          if (stuck[n] == 2) value = 1'b1;
          if (face_down) value = ~value;
          lane_bits[n][bits_tail[n] % 1024] = value;
          bits_tail[n]++;
        end
      end
    end
  end

  always @(posedge rx_clk) begin
    for (int n = 0; n < 8; n++) begin
      for (int k = 0; k < 8; k++) begin
        if (bits_tail[n] > bits_head[n]) begin
          rx_flat[n*8 + k] <= lane_bits[n][bits_head[n] % 1024];
          bits_head[n]++;
        end else begin
          rx_flat[n*8 + k] <= 1'b0;
        end
      end
    end
  end

  // Bus access
  task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
    @(negedge clk);
    bus_we = 1'b1; bus_addr = addr; bus_wdata = data;
    @(negedge clk);
    bus_we = 1'b0;
  endtask

  task automatic read_reg(input logic [5:0] addr, output logic [15:0] data);
    @(negedge clk);
    bus_re = 1'b1; bus_addr = addr;
    @(negedge clk);
    bus_re = 1'b0;
    data = bus_rdata;
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("  FAIL %s", what);
    end else begin
      $display("  ok   %s", what);
    end
  endtask

  // Set up a nominal link
  task automatic nominal(input int seed);
    int divider;
    for (int c = 0; c < 9; c++) offset_mv[c] = $itor((seed * 13 + c * 7) % 41) - 20.0;
    clock_need   = 5;
    for (int n = 0; n < 8; n++) begin
      data_need[n]  = 6;
      eye_centre[n] = 26 + (n % 2);
      stuck[n]      = 0;
      eye_half[n]   = 8;
    end
    face_down    = 1'b0;
    clock_absent = 1'b0;
    divider = (seed * 11 + 5) % 16;
    link_changed = ~link_changed;
    for (int n = 0; n < 8; n++) skew_bits[n] = divider + ((n == 1 || n == 3 || n == 4 || n == 6) ? seed % 3 : 0);
    $display("  byte boundary %0d bits, group B lanes %0d bits later", divider, seed % 3);
  endtask

  // Reset, train, and wait for the end
  int nominal_seeds [3] = '{1, 38, 5};
  int step_clocks [8];
  int train_clocks;

  task automatic run_training();
    logic [2:0] last_step;
    longint     step_start, start_cycle;
    #100 rst_n = 1'b0;
    for (int n = 0; n < 8; n++) begin
      bits_head[n] = 0;
      bits_tail[n] = 0;
      for (int k = 0; k < 16 + skew_bits[n]; k++) push_bit(n, 1'b0);
    end
    repeat (3) @(posedge clk);
    #1300 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write_reg(6'h00, 16'h0001 | 16'h000c);
    start_cycle = cycle;
    step_start  = cycle;
    last_step   = 3'd0;
    for (int s = 0; s < 8; s++) step_clocks[s] = 0;
    while (!status[15] && !status[14] && cycle - start_cycle < 6000) begin
      @(posedge clk);
      if (status[13:11] != last_step) begin
        step_clocks[last_step] = int'(cycle - step_start);
        step_start = cycle;
        last_step  = status[13:11];
      end
    end
    step_clocks[last_step] = int'(cycle - step_start);
    train_clocks = int'(cycle - start_cycle);
    $display("  status %h (done %0d fail %0d step %0d cause %0d index %0d) after %0d word clocks",
             status, status[15], status[14], status[13:11], status[10:8], status[7:4], train_clocks);
    $display("  clocks per step: trim %0d, clock %0d, data %0d, centre %0d, framing %0d",
             step_clocks[1], step_clocks[2], step_clocks[3], step_clocks[4], step_clocks[5]);
  endtask

  // Received words must equal those sent, at one latency on every lane
  logic [7:0][15:0] sent [256];
  always @(posedge clk) sent[cycle[7:0]] <= tx_word;

  // Random words forced on the transmit side must arrive aligned on every lane
  task automatic check_words();
    int latency, matched;
    logic [7:0] index;
    $display("  slips %h, word delays %h", u_dut.slip, u_dut.delay);
    for (int k = 0; k < 60; k++) begin
      @(negedge clk);
      force u_dut.tx_word_o = {$urandom, $urandom, $urandom, $urandom};
    end
    latency = -1;
    #1;
    for (int l = 1; l < 100; l++) begin
      index = cycle[7:0] - 8'(l);
      if (latency < 0 && u_dut.corrected == sent[index]) latency = l;
    end
    matched = 0;
    for (int k = 0; k < 32; k++) begin
      @(negedge clk);
      force u_dut.tx_word_o = {$urandom, $urandom, $urandom, $urandom};
      index = cycle[7:0] - 8'(latency);
      if (u_dut.rx_valid[0] && u_dut.corrected == sent[index]) matched++;
    end
    release u_dut.tx_word_o;
    check(latency > 0 && matched >= 31, $sformatf("random words arrive as sent on every lane (latency %0d, %0d of 32 match)",
                                                  latency, matched));
  endtask

  task automatic expect_pass(input string name);
    logic [15:0] value;
    check(status[15] && !status[14], $sformatf("%s: training done", name));
    check(train_clocks <= 4000, $sformatf("%s: %0d word clocks, within 4,000", name, train_clocks));
    check(int'(tx_level) == data_need[0] + 1, $sformatf("%s: data level %0d", name, tx_level));
    check(int'(clk_level) == clock_need + 2, $sformatf("%s: clock level %0d", name, clk_level));
    check(code_distance(int'(pi_code), 26) <= 1, $sformatf("%s: code %0d centred on the eye", name, pi_code));
    read_reg(6'h06, value);
    check(int'(value) == train_clocks || int'(value) + 1 == train_clocks || int'(value) == train_clocks + 1,
          $sformatf("%s: clocks register reads %0d", name, value));
    check_words();
  endtask

  task automatic expect_fail(input string name, input int step, input int cause, input int index);
    check(!status[15] && status[14] && int'(status[13:11]) == step
          && (cause < 0 || int'(status[10:8]) == cause) && (index < 0 || int'(status[7:4]) == index),
          $sformatf("%s: fails in step %0d (status %h)", name, step, status));
  endtask

  initial begin
    logic [15:0] value;
    int worst [8];
    int worst_total;
    for (int i = 0; i < Sideband; i++) begin
      word_line[i] = '0; level_line[i] = '0; clock_line[i] = '0; idle_line[i] = 1'b1;
    end
    for (int s = 0; s < 8; s++) worst[s] = 0;
    worst_total = 0;

    // Seed 38 puts group B across a word boundary from group A, so it needs a word delay
    foreach (nominal_seeds[i]) begin
      int seed;
      seed = nominal_seeds[i];
      $display("nominal link, seed %0d", seed);
      nominal(seed);
      run_training();
      expect_pass("nominal");
      for (int s = 0; s < 8; s++) if (step_clocks[s] > worst[s]) worst[s] = step_clocks[s];
      if (train_clocks > worst_total) worst_total = train_clocks;
    end

    $display("shmoo record of the last run");
    for (int level = 5; level <= 7; level++) begin
      logic [15:0] low, high;
      write_reg(6'h07, 16'(level));
      read_reg(6'h18, low);
      write_reg(6'h07, 16'(level) | 16'h10);
      read_reg(6'h18, high);
      $display("  level %0d codes %b_%b", level, high[11:0], low);
    end
    read_reg(6'h19, value);
    check(value == 16'h00e0, $sformatf("levels 5 to 7 tried (%h)", value));

    $display("face-down die");
    nominal(11);
    face_down = 1'b1;
    run_training();
    expect_pass("face-down");
    check(u_dut.polarity == 8'hff, "every lane's polarity bit set");

    $display("clock lane needing level 13");
    nominal(12);
    clock_need = 13;
    for (int n = 0; n < 8; n++) data_need[n] = 14;
    run_training();
    expect_pass("late clock");
    for (int s = 0; s < 8; s++) if (step_clocks[s] > worst[s]) worst[s] = step_clocks[s];
    if (train_clocks > worst_total) worst_total = train_clocks;

    $display("comparator 3 beyond the trim range");
    nominal(13);
    offset_mv[3] = 90.0;
    link_changed = ~link_changed;
    run_training();
    expect_fail("offset +90 mV", 1, 1, 3);

    $display("clock comparator beyond the trim range");
    nominal(14);
    offset_mv[8] = -90.0;
    link_changed = ~link_changed;
    run_training();
    expect_fail("offset -90 mV", 1, 1, 8);

    $display("clock that never starts");
    nominal(15);
    clock_absent = 1'b1;
    run_training();
    expect_fail("clock absent", 2, 3, 8);

    $display("lane 2 stuck low");
    nominal(16);
    stuck[2] = 1;
    run_training();
    expect_fail("stuck low", 3, -1, -1);
    check(int'(status[10:8]) == 2 || int'(status[10:8]) == 5, "cause time-out or no level");
    check(tx_level > 4'(data_need[0] + 1), $sformatf("level raised past the good one (%0d)", tx_level));

    // Start the data step at level 13, so that the scan of level 15 is cut short by lane 2
    $display("lane 2 stuck low with the data step ending at level 15");
    nominal(19);
    clock_need = 13;
    for (int n = 0; n < 8; n++) data_need[n] = 14;
    stuck[2] = 1;
    run_training();
    expect_fail("stuck low at level 15", 3, 5, 2);
    check(tx_level == 4'd15, $sformatf("last level tried %0d", tx_level));

    $display("lane 5 stuck high");
    nominal(17);
    stuck[5] = 2;
    run_training();
    expect_fail("stuck high", 3, -1, -1);
    check(int'(status[10:8]) == 2 || int'(status[10:8]) == 5, "cause time-out or no level");
    check(tx_level > 4'(data_need[0] + 1), $sformatf("level raised past the good one (%0d)", tx_level));

    $display("lane 6 opens 9, 11 and 13 codes at levels 6, 7 and 8");
    nominal(18);
    eye_half[6] = 4;
    eye_centre[6] = 1;
    run_training();
    check(status[15] && !status[14], "narrow eye: training done");
    check(tx_level == 4'd8, $sformatf("narrow eye: level %0d, the first with 13 codes", tx_level));

    $display("worst clocks per step over the passing runs: trim %0d, clock %0d, data %0d, centre %0d, framing %0d, total %0d",
             worst[1], worst[2], worst[3], worst[4], worst[5], worst_total);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
