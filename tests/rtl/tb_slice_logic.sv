// Slice logic closed around a behavioural link
`timescale 1ps/1fs

module tb_slice_logic;

  import slice_pkg::*;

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
  real    offset_mv [9], retrim_mv [9];
  int     clock_need, data_need [8], eye_centre [8], eye_half [8], margin_levels;
  int     stuck [8];
  int     flip_lane;
  bit     face_down, clock_absent;
  bit     deaf [8];
  int     skew_bits [8];
  int     failures = 0;
  longint cycle = 0;

  // Lanes of launch group A, at coil positions 0, 2, 5 and 7
  function automatic bit group_a(int n);
    return n == 0 || n == 2 || n == 5 || n == 7;
  endfunction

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
  // threshold. Clocking the windows adds retrim_mv to the offset.
  bit link_changed = 1'b0;

  function automatic real offset_now(int c);
    return offset_mv[c] + (track_hold ? 0.0 : retrim_mv[c]);
  endfunction

  always @(trim or track_hold or link_changed) begin
    #100;
    for (int c = 0; c < 9; c++) begin
      real v;
      v = -(offset_now(c) + 4.0 * ($itor(trim[c]) - 16.0));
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
  bit held [8];

  task automatic push_bit(input int n, input bit value);
    lane_bits[n][bits_tail[n] % 1024] = value;
    bits_tail[n]++;
  endtask

  function automatic int code_distance(int a, int b);
    int d;
    d = (a - b + 28) % 28;
    return (d > 14) ? 28 - d : d;
  endfunction

  // A lane is correct at a level and code inside its eye, which widens by a code each side a level
  function automatic bit eye_open(int n, int level, int code, int shift);
    int need;
    need = data_need[n] + ((shift >= 2 || shift <= -2) ? margin_levels : 0);
    return (level >= need) && (code_distance(code, eye_centre[n]) <= eye_half[n] + level - need);
  endfunction

  function automatic bit lane_good(int n);
    int ideal;
    ideal = 16 - $rtoi(offset_now(n) / 4.0);
    return eye_open(n, int'(applied_level), int'(pi_code), int'(trim[n]) - ideal);
  endfunction

  // Outside its eye a lane receives noise, or holds its last bit when it is deaf there
  always @(posedge clk) begin
    if (clock_runs) begin
      for (int n = 0; n < 8; n++) begin
        bit good;
        good = lane_good(n);
        if (!good) noise = $urandom;
        for (int b = 15; b >= 0; b--) begin
          bit value;
          value = applied_idle ? 1'b0 : applied_flat[n*16 + b];
          if (!good) value = deaf[n] ? held[n] : noise[b];
          if (stuck[n] == 1) value = 1'b0;
          if (stuck[n] == 2) value = 1'b1;
          if (face_down) value = ~value;
          if (n == flip_lane && (cycle / 48) % 2 == 1) value = ~value;
          held[n] = value ^ face_down;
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

  // Code that the centre rule picks at a level: five codes above the lower end of the longest run that
  // every lane passes, modulo 28, or the middle of a run shorter than ten codes, or 14 on a full eye
  function automatic int rule_code(int level);
    bit row [28];
    int length, best, best_low, start, all;
    all = 1;
    for (int c = 0; c < 28; c++) begin
      row[c] = 1'b1;
      for (int n = 0; n < 8; n++) if (stuck[n] != 0 || !eye_open(n, level, c, 0)) row[c] = 1'b0;
      all &= row[c];
    end
    if (all) return 14;
    best = 0;
    best_low = 0;
    for (start = 0; start < 28; start++) begin
      if (!row[start] || row[(start + 27) % 28]) continue;
      length = 0;
      while (length < 28 && row[(start + length) % 28]) length++;
      if (length > best) begin
        best = length;
        best_low = start;
      end
    end
    if (best == 0) return -1;
    return (best_low + ((best >= 10) ? 5 : best / 2)) % 28;
  endfunction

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
    for (int c = 0; c < 9; c++) begin
      offset_mv[c] = $itor((seed * 13 + c * 7) % 41) - 20.0;
      retrim_mv[c] = 0.0;
    end
    clock_need    = 5;
    margin_levels = 1;
    for (int n = 0; n < 8; n++) begin
      data_need[n]  = 6;
      eye_centre[n] = 26 + (n % 2);
      stuck[n]      = 0;
      eye_half[n]   = 8;
      deaf[n]       = 1'b0;
    end
    face_down    = 1'b0;
    clock_absent = 1'b0;
    flip_lane    = -1;
    divider = (seed * 11 + 5) % 16;
    link_changed = ~link_changed;
    for (int n = 0; n < 8; n++) skew_bits[n] = divider + ((n == 1 || n == 3 || n == 4 || n == 6) ? seed % 3 : 0);
    $display("  byte boundary %0d bits, group B lanes %0d bits later", divider, seed % 3);
  endtask

  // Every lane with the same eye
  task automatic eye_everywhere(input int centre, input int half);
    for (int n = 0; n < 8; n++) begin
      eye_centre[n] = centre;
      eye_half[n]   = half;
    end
  endtask

  // Shmoo rows read over the bus while training records them: centre flag, level and codes
  bit          polling = 1'b0, poll_busy = 1'b0;
  logic [32:0] rows [32];
  int          row_count, rows_missed;

  function automatic bit row_centre(int r);
    return rows[r][32];
  endfunction

  function automatic int row_level(int r);
    return int'(rows[r][31:28]);
  endfunction

  function automatic logic [27:0] row_codes(int r);
    return rows[r][27:0];
  endfunction

  task automatic poll_rows();
    logic [15:0] count, low, high;
    poll_busy = 1'b1;
    read_reg(AddrShmooCount, count);
    if (int'(count[4:0]) > row_count && row_count < 32) begin
      if (int'(count[4:0]) > row_count + 1) rows_missed++;
      read_reg(AddrShmooLow, low);
      read_reg(AddrShmooHigh, high);
      rows[row_count] = {count[15], high[15:12], high[11:0], low};
      row_count++;
    end
    poll_busy = 1'b0;
  endtask

  initial forever begin
    @(negedge clk);
    if (polling) poll_rows();
  end

  // Reset, train, and wait for the end
  int nominal_seeds [3] = '{1, 38, 5};
  int step_clocks [8];
  int train_clocks;
  int stall_step;
  bit stall_forced;
  bit prbs31_mode = 1'b0;

  // Hold the training at one step, or in its first margin measurement, so that it can only time out
  bit stall_margin = 1'b0;

  always @(posedge clk) begin
    if (stall_step != 0 && int'(status[13:11]) == stall_step && !stall_forced) begin
      stall_forced = 1'b1;
      if (stall_step == int'(StepRetrim)) force u_dut.u_offset_trim.state_q = u_dut.u_offset_trim.UpReset;
      else                                force u_dut.u_train.timer_q = 12'd5;
    end
    if (stall_margin && u_dut.u_train.margin_q != 2'd0 && !stall_forced) begin
      stall_forced = 1'b1;
      force u_dut.u_train.timer_q = 12'd5;
    end
  end

  task automatic run_training();
    logic [2:0] last_step;
    longint     step_start, start_cycle;
    #100 rst_n = 1'b0;
    for (int n = 0; n < 8; n++) begin
      bits_head[n] = 0;
      bits_tail[n] = 0;
      held[n]      = 1'b0;
      for (int k = 0; k < 16 + skew_bits[n]; k++) push_bit(n, 1'b0);
    end
    repeat (3) @(posedge clk);
    #1300 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    clear_monitors();
    write_reg(AddrCtrl, 16'h0001 | 16'h000c | (prbs31_mode ? 16'h0002 : 16'h0000));
    polling     = 1'b1;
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
    polling = 1'b0;
    if (poll_busy) @(negedge poll_busy);
    poll_rows();
    if (stall_forced) begin
      release u_dut.u_offset_trim.state_q;
      release u_dut.u_train.timer_q;
    end
    stall_step   = 0;
    stall_margin = 1'b0;
    stall_forced = 1'b0;
    $display("  status %h (done %0d fail %0d step %0d cause %0d index %0d) after %0d word clocks",
             status, status[15], status[14], status[13:11], status[10:8], status[7:4], train_clocks);
    $display("  clocks per step: trim %0d, clock %0d, retrim %0d, data %0d, centre %0d, framing %0d",
             step_clocks[StepTrim], step_clocks[StepClock], step_clocks[StepRetrim], step_clocks[StepData],
             step_clocks[StepCentre], step_clocks[StepFraming]);
    report_levels();
  endtask

  // Measurements of the data and centre steps, seen from the training's own state
  int          measure_clocks, longest_fail, longest_start_fail, fail_codes, short_passes, fewest_words;
  int          level_clocks [16], first_margin [16], first_code [16], margin_code [16];
  int          starts [16][8];
  int          start_count [16];
  bit          level_seen [16];
  logic [3:0]  level_now;
  int          level_start;
  int          masked_at_end;

  task automatic clear_monitors();
    longest_fail       = 0;
    longest_start_fail = 0;
    fail_codes         = 0;
    short_passes       = 0;
    fewest_words       = 1 << 20;
    level_start        = -1;
    rows_missed        = 0;
    row_count          = 0;
    for (int l = 0; l < 16; l++) begin
      level_clocks[l] = 0;
      level_seen[l]   = 1'b0;
      first_margin[l] = -1;
      first_code[l]   = -1;
      margin_code[l]  = -1;
      start_count[l]  = 0;
    end
  endtask

  string state_name, previous_name;

  always @(negedge clk) begin
    previous_name = state_name;
    state_name    = u_dut.u_train.state_q.name();

    // Words and clocks of each code measured, judged on the clock that ends its count
    if (state_name == "CodeMeasure") measure_clocks++;
    if (u_dut.u_train.measure_done && !u_dut.u_train.no_words) begin
      if (u_dut.u_train.measured_pass) begin
        if (u_dut.words < 16) short_passes++;
        if (int'(u_dut.words) < fewest_words) fewest_words = int'(u_dut.words);
      end else begin
        fail_codes++;
        if (u_dut.u_train.start_code_q && measure_clocks > longest_start_fail) longest_start_fail = measure_clocks;
        if (!u_dut.u_train.start_code_q && measure_clocks > longest_fail) longest_fail = measure_clocks;
      end
    end
    if (state_name != "CodeMeasure") measure_clocks = 0;
    masked_at_end = u_dut.u_train.mask_q;

    // What each data level measures first, its start codes, and its cost
    if (int'(status[13:11]) == int'(StepData) && !status[14] && tx_level != 4'd0) begin
      if (!level_seen[tx_level] || level_now != tx_level) begin
        if (level_start >= 0) level_clocks[level_now] = int'(cycle) - level_start;
        level_start = int'(cycle);
        level_now   = tx_level;
        level_seen[tx_level] = 1'b1;
      end
      if (previous_name != "CodeFlush" && state_name == "CodeFlush") begin
        if (first_code[tx_level] < 0) begin
          first_code[tx_level]   = int'(u_dut.u_train.pi_code_o);
          first_margin[tx_level] = int'(u_dut.u_train.margin_q);
        end
        if (u_dut.u_train.margin_q != 2'd0) margin_code[tx_level] = int'(u_dut.u_train.pi_code_o);
        if (u_dut.u_train.start_code_q && start_count[tx_level] < 8) begin
          starts[tx_level][start_count[tx_level]] = int'(u_dut.u_train.pi_code_o);
          start_count[tx_level]++;
        end
      end
    end else if (level_start >= 0) begin
      level_clocks[level_now] = int'(cycle) - level_start;
      level_start = -1;
    end
  end

  task automatic report_levels();
    string line;
    line = "";
    for (int l = 0; l < 16; l++) if (level_seen[l]) line = {line, $sformatf(" %0d:%0d", l, level_clocks[l])};
    $display("  data levels and their word clocks:%s", line);
    $display("  codes failed %0d, longest failing count %0d clocks (%0d at a start code), fewest words at a pass %0d",
             fail_codes, longest_fail, longest_start_fail, fewest_words);
    line = "";
    for (int r = 0; r < row_count; r++)
      line = {line, $sformatf(" %0d%s:%h", row_level(r), row_centre(r) ? "c" : "", row_codes(r))};
    $display("  shmoo rows read while training ran:%s", line);
    check(short_passes == 0, $sformatf("every code passed on at least 256 bits a lane (%0d short)", short_passes));
    check(rows_missed == 0, $sformatf("every shmoo row read as it was recorded (%0d rows, %0d missed)", row_count,
                                      rows_missed));
  endtask

  // Start codes of a level, in the order they were measured
  function automatic string code_list(int level);
    string line;
    line = "";
    for (int k = 0; k < start_count[level]; k++) line = {line, $sformatf(" %0d", starts[level][k])};
    return line;
  endfunction

  function automatic bit four_starts(int level);
    return start_count[level] == 4 && starts[level][0] == 0 && starts[level][1] == 8 && starts[level][2] == 16
           && starts[level][3] == 24;
  endfunction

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
      if (u_dut.rx_valid && u_dut.corrected == sent[index]) matched++;
    end
    release u_dut.tx_word_o;
    check(latency > 0 && matched >= 31, $sformatf("random words arrive as sent on every lane (latency %0d, %0d of 32 match)",
                                                  latency, matched));
  endtask

  task automatic expect_pass(input string name, input int level);
    logic [15:0] value;
    check(status[15] && !status[14], $sformatf("%s: training done", name));
    check(train_clocks <= TrainLimit, $sformatf("%s: %0d word clocks, within %0d", name, train_clocks, TrainLimit));
    check(int'(tx_level) == level, $sformatf("%s: data level %0d, expected %0d", name, tx_level, level));
    check(int'(clk_level) == clock_need + 2, $sformatf("%s: clock level %0d", name, clk_level));
    check(int'(pi_code) == rule_code(int'(tx_level)),
          $sformatf("%s: code %0d, the centre rule's %0d", name, pi_code, rule_code(int'(tx_level))));
    for (int s = 1; s <= 6; s++) begin
      check(step_clocks[s] <= step_limit(3'(s)),
            $sformatf("%s: step %0d took %0d word clocks, limit %0d", name, s, step_clocks[s], step_limit(3'(s))));
    end
    read_reg(AddrClocks, value);
    check(int'(value) == train_clocks || int'(value) + 1 == train_clocks || int'(value) == train_clocks + 1,
          $sformatf("%s: clocks register reads %0d", name, value));
    check_words();
  endtask

  task automatic expect_fail(input string name, input logic [2:0] step, input int cause, input int index);
    check(!status[15] && status[14] && status[13:11] == step
          && (cause < 0 || int'(status[10:8]) == cause) && (index < 0 || int'(status[7:4]) == index),
          $sformatf("%s: fails in step %0d, cause %0d, index %0d (status %h)", name, step, cause, index, status));
  endtask

  // Trim codes expected from the offsets, before and after the windows are clocked
  function automatic bit trimmed(int c, real offset);
    real residual;
    residual = offset + 4.0 * ($itor(trim[c]) - 16.0);
    return residual <= 4.0 && residual >= -4.0;
  endfunction

  // Every data trim, on its port and in its register, as trained for the offsets and not shifted
  task automatic expect_trained_trims(input string name);
    logic [15:0] value;
    for (int n = 0; n < 8; n++) begin
      read_reg(AddrTrimData + 6'(n), value);
      check(trimmed(n, offset_mv[n]) && value[4:0] == trim[n],
            $sformatf("%s: lane %0d trim %0d, register %0d, for %0.0f mV", name, n, trim[n], value[4:0],
                      offset_mv[n]));
    end
  endtask

  // Worst clocks of the passing runs
  int worst [8];
  int worst_total = 0;

  task automatic keep_worst();
    for (int s = 0; s < 8; s++) if (step_clocks[s] > worst[s]) worst[s] = step_clocks[s];
    if (train_clocks > worst_total) worst_total = train_clocks;
  endtask

  // Every lane's eye of seven codes about a centre, at the level that opens it, with the margin check passing there
  task automatic seven_codes(input int seed, input int centre);
    nominal(seed);
    margin_levels = 0;
    eye_everywhere(centre, 3);
    run_training();
  endtask

  // A stuck lane shows no transition, and is found at the level where the other lanes open, masked alone
  task automatic stuck_lane(input int seed, input int lane, input int kind, input string name);
    nominal(seed);
    stuck[lane] = kind;
    run_training();
    expect_fail(name, StepData, int'(CauseStuck), lane);
    check(int'(tx_level) == data_need[0], $sformatf("found at the level where the other lanes open (%0d)", tx_level));
    check(masked_at_end == 8'(1 << lane), $sformatf("lane %0d alone masked (%b)", lane, masked_at_end[7:0]));
  endtask

  // Groups A and B with eyes four codes apart, each deaf outside its own eye
  task automatic deaf_groups(input int seed);
    nominal(seed);
    margin_levels = 0;
    for (int n = 0; n < 8; n++) begin
      eye_centre[n] = group_a(n) ? 20 : 24;
      eye_half[n]   = 6;
      deaf[n]       = 1'b1;
    end
  endtask

  // A comparator offset beyond the trim range, found in the step that trims it
  task automatic beyond_range(input int seed, input int comparator, input real mv, input logic [2:0] step,
                              input bit with_windows, input string name);
    nominal(seed);
    if (with_windows) retrim_mv[comparator] = mv;
    else begin
      offset_mv[comparator] = mv;
      link_changed = ~link_changed;
    end
    run_training();
    expect_fail(name, step, int'(CauseRange), comparator);
  endtask

  // The clock lane needing level 13 and every data lane level 14
  task automatic late_clock(input int seed);
    nominal(seed);
    clock_need = 13;
    for (int n = 0; n < 8; n++) data_need[n] = 14;
  endtask

  // The cases run in parts that can be simulated at once: with +parts=N +part=K this run takes every case whose
  // place in the list leaves K when divided by N (all of them by default)
  int parts = 1, part = 0, case_count = 0, cases_run = 0;

  function automatic bit mine();
    mine = (case_count % parts) == part;
    case_count++;
    if (mine) cases_run++;
  endfunction

  initial begin
    logic [15:0] value;
    bit shifted;
    int expected_starts;
    if (!$value$plusargs("parts=%d", parts)) parts = 1;
    if (!$value$plusargs("part=%d", part)) part = 0;
    if (parts < 1 || part < 0 || part >= parts) begin
      $display("FAIL part %0d of %0d does not exist", part, parts);
      failures++;
    end
    for (int i = 0; i < Sideband; i++) begin
      word_line[i] = '0; level_line[i] = '0; clock_line[i] = '0; idle_line[i] = 1'b1;
    end
    for (int s = 0; s < 8; s++) worst[s] = 0;
    stall_step   = 0;
    stall_forced = 1'b0;

    // Seed 38 puts group B across a word boundary from group A, so it needs a word delay
    if (mine()) begin
      foreach (nominal_seeds[i]) begin
        int seed;
        seed = nominal_seeds[i];
        $display("nominal link, seed %0d", seed);
        nominal(seed);
        run_training();
        expect_pass("nominal", data_need[0] + 1);
        check(pi_code == 5'd23, $sformatf("code %0d is five codes above the lower end of codes 18 to 7", pi_code));
        check(longest_fail <= 2 && longest_start_fail <= 3 && fail_codes > 0,
              $sformatf("a code is left on its first error, a start code once two words are in (%0d codes failed, %0d and %0d clocks counted)",
                        fail_codes, longest_fail, longest_start_fail));
        check(first_margin[tx_level] == 1 && first_code[tx_level] == margin_code[tx_level - 1],
              $sformatf("level %0d first checks the margin at code %0d, where level %0d failed it (margin %0d, code %0d)",
                        tx_level, margin_code[tx_level - 1], tx_level - 1, first_margin[tx_level], first_code[tx_level]));
        check(margin_code[tx_level - 1] == 3, $sformatf("the margin is checked at code %0d, the centre of codes 0 to 6",
                                                        margin_code[tx_level - 1]));
        check(level_clocks[data_need[0] - 1] <= ClosedLevelClocks && four_starts(data_need[0] - 1),
              $sformatf("a closed level costs %0d word clocks, limit %0d, from start codes%s",
                        level_clocks[data_need[0] - 1], ClosedLevelClocks, code_list(data_need[0] - 1)));
        keep_worst();
      end

      $display("shmoo rows of the last run, read over the bus as training recorded them");
      check(row_count == 4, $sformatf("four rows (%0d)", row_count));
      if (row_count == 4) begin
        check(row_level(0) == 5 && row_codes(0) == 28'd0 && !row_centre(0),
              $sformatf("level 5 passes no code (%h)", row_codes(0)));
        check(row_level(1) == 6 && (row_codes(1) & 28'haaaaaaa) == 28'd0 && $countones(row_codes(1)) >= 4,
              $sformatf("level 6 row holds even codes only, at least four (%b)", row_codes(1)));
        check(row_level(2) == 7 && !row_centre(2), $sformatf("level 7 data row (%b)", row_codes(2)));
        check(row_level(3) == 7 && row_centre(3) && row_codes(3) == 28'hffc00ff,
              $sformatf("level 7 centre row is the full eye, codes 18 to 7 (%b)", row_codes(3)));
      end
      read_reg(AddrShmooTried, value);
      check(value == 16'h00e0, $sformatf("levels 5 to 7 tried (%h)", value));
    end

    if (mine()) begin
      $display("nominal link on PRBS31");
      nominal(26);
      prbs31_mode = 1'b1;
      run_training();
      expect_pass("PRBS31", data_need[0] + 1);
      // PRBS31 flushes two words longer at each of the four start codes
      check(level_clocks[data_need[0] - 1] <= ClosedLevelClocks + 8 && four_starts(data_need[0] - 1),
            $sformatf("a closed level on PRBS31 costs %0d word clocks, limit %0d", level_clocks[data_need[0] - 1],
                      ClosedLevelClocks + 8));
      prbs31_mode = 1'b0;
    end

    if (mine()) begin
      $display("face-down die");
      nominal(11);
      face_down = 1'b1;
      run_training();
      expect_pass("face-down", data_need[0] + 1);
      check(u_dut.polarity == 8'hff, "every lane's polarity bit set");
    end

    if (mine()) begin
      $display("clock lane needing level 13");
      late_clock(12);
      run_training();
      expect_pass("late clock", 15);
      keep_worst();
    end

    if (mine()) begin
      $display("data step from level 1, eye open from level 14, margin from level 15");
      nominal(20);
      clock_need = 1;
      for (int n = 0; n < 8; n++) data_need[n] = 14;
      run_training();
      expect_pass("level 1 to 15", 15);
      check(level_seen[1] && step_clocks[StepData] <= DataLimit,
            $sformatf("data step from level 1 took %0d word clocks, limit %0d", step_clocks[StepData], DataLimit));
      begin
        int dearest;
        bit starts_ok;
        dearest = 0;
        starts_ok = 1'b1;
        for (int l = 1; l <= 13; l++) begin
          if (level_clocks[l] > dearest) dearest = level_clocks[l];
          starts_ok &= four_starts(l);
        end
        check(dearest <= ClosedLevelClocks && starts_ok,
              $sformatf("closed levels 1 to 13 cost at most %0d word clocks each, limit %0d, each from codes 0, 8, 16, 24",
                        dearest, ClosedLevelClocks));
      end
      keep_worst();
    end

    if (mine()) begin
      $display("data step from level 1, eye and margin only at level 15");
      nominal(21);
      clock_need    = 1;
      margin_levels = 0;
      for (int n = 0; n < 8; n++) data_need[n] = 15;
      run_training();
      expect_pass("level 15 only", 15);
      check(level_seen[1] && step_clocks[StepData] <= DataLimit,
            $sformatf("data step from level 1 took %0d word clocks, limit %0d", step_clocks[StepData], DataLimit));
      keep_worst();
    end

    if (mine()) begin
      // Clocking the windows moves every data offset by two or three trim steps
      $display("offsets that move once the windows are clocked");
      nominal(22);
      for (int c = 0; c < 9; c++) retrim_mv[c] = (c % 2 == 0) ? 10.0 : -11.0;
      run_training();
      expect_pass("retrim", data_need[0] + 1);
      shifted = 1'b1;
      for (int n = 0; n < 8; n++) shifted &= trimmed(n, offset_mv[n] + retrim_mv[n]);
      check(shifted, "every data comparator trimmed with the windows clocked");
      check(trimmed(8, offset_mv[8]), $sformatf("clock comparator keeps its first trim (code %0d)", trim[8]));
    end

    if (mine()) begin
      $display("data comparator 4 beyond the trim range once the windows are clocked");
      beyond_range(23, 4, 90.0, StepRetrim, 1'b1, "retrim +90 mV");
    end

    if (mine()) begin
      $display("comparator 3 beyond the trim range");
      beyond_range(13, 3, 90.0, StepTrim, 1'b0, "offset +90 mV");
    end

    if (mine()) begin
      $display("clock comparator beyond the trim range");
      beyond_range(14, 8, -90.0, StepTrim, 1'b0, "offset -90 mV");
    end

    if (mine()) begin
      $display("clock that never starts");
      nominal(15);
      clock_absent = 1'b1;
      run_training();
      expect_fail("clock absent", StepClock, int'(CauseNoClock), 8);
    end

    if (mine()) begin
      // A stuck lane shows no transition, and is masked at a start code that every other lane passes
      $display("lane 2 stuck low");
      stuck_lane(16, 2, 1, "stuck low");
    end

    if (mine()) begin
      $display("lane 5 stuck high");
      stuck_lane(17, 5, 2, "stuck high");
    end

    if (mine()) begin
      // Each group hears only inside its own eye and holds its last bit outside it, so at codes 16 and 0
      // a whole group shows no transition while the other passes
      $display("groups A and B with eyes four codes apart, each deaf outside its eye");
      deaf_groups(29);
      run_training();
      expect_pass("deaf groups", data_need[0]);
    end

    if (mine()) begin
      $display("lane 5 stuck high, groups deaf outside eyes four codes apart");
      deaf_groups(30);
      stuck[5] = 2;
      run_training();
      expect_fail("stuck high, deaf groups", StepData, int'(CauseStuck), 5);
    end

    if (mine()) begin
      // A lane that toggles but errs only raises the level
      $display("lane 2 marginal until level 8, the other lanes open from level 6");
      nominal(31);
      data_need[2] = 8;
      run_training();
      expect_pass("marginal lane", 9);
      check(masked_at_end == 8'h00, $sformatf("no lane masked (%b)", masked_at_end[7:0]));
    end

    if (mine()) begin
      // A lane whose pattern keeps inverting may flip its polarity once a level, then fails its codes
      $display("lane 3 inverting its pattern every 48 word clocks");
      nominal(25);
      flip_lane = 3;
      run_training();
      check(status[14] && int'(status[13:11]) == int'(StepData) && int'(status[10:8]) != int'(CauseTimeout),
            $sformatf("fails in the data step with its own cause, not a time-out (step %0d cause %0d index %0d)",
                      status[13:11], status[10:8], status[7:4]));
      check(int'(status[7:4]) == 3, $sformatf("index %0d is the inverting lane", status[7:4]));
    end

    if (mine()) begin
      $display("lane 2 stuck low, clock lane needing level 13");
      late_clock(19);
      stuck[2] = 1;
      run_training();
      expect_fail("stuck low at level 14", StepData, int'(CauseStuck), 2);
    end

    if (mine()) begin
      $display("no level opens the eye");
      nominal(24);
      for (int n = 0; n < 8; n++) data_need[n] = 16;
      data_need[6] = 15;
      run_training();
      expect_fail("eye never open", StepData, int'(CauseNoLevel), 0);
      check(tx_level == 4'd15 && step_clocks[StepData] <= DataLimit,
            $sformatf("every level tried to 15 in %0d word clocks", step_clocks[StepData]));
    end

    if (mine()) begin
      // The registers take the trims on the clock that ends a training, so one that fails its margin
      // check must not leave the data trims shifted by two steps
      $display("eye open from level 6, margin check never passes");
      nominal(27);
      margin_levels = 16;
      run_training();
      expect_fail("margin never", StepData, int'(CauseNoLevel), -1);
      check(tx_level == 4'd15, $sformatf("margin never: every level tried to %0d", tx_level));
      expect_trained_trims("margin never");
    end

    if (mine()) begin
      $display("data step held in its first margin measurement");
      nominal(28);
      stall_margin = 1'b1;
      run_training();
      expect_fail("margin held", StepData, int'(CauseTimeout), 0);
      expect_trained_trims("margin held");
    end

    if (mine()) begin
      // Nine codes hold a run of four even codes
      $display("lane 6 opens codes 24 to 4 at level 6");
      nominal(18);
      eye_half[6] = 4;
      eye_centre[6] = 0;
      run_training();
      expect_pass("nine codes on lane 6", data_need[0] + 1);
    end

    // Each eye of seven codes holds four even codes and exactly one start code
    for (int quarter = 0; quarter < 4; quarter++) begin
      if (mine()) begin
        int centre;
        centre = (quarter == 0) ? 1 : (quarter == 1) ? 7 : (quarter == 2) ? 13 : 21;
        $display("every lane opens codes %0d to %0d at level 6", (centre + 25) % 28, (centre + 3) % 28);
        seven_codes(40 + quarter, centre);
        expect_pass($sformatf("seven codes about %0d", centre), data_need[0]);
        check(int'(pi_code) == centre, $sformatf("code %0d at the middle of the seven", pi_code));
        expected_starts = quarter + 1;
        check(start_count[6] == expected_starts && starts[6][expected_starts - 1] == 8 * quarter,
              $sformatf("level 6 searched from start codes%s, the last one inside the eye", code_list(6)));
      end
      end

    if (mine()) begin
      // Three even codes are not a run
      $display("every lane opens codes 11 to 17 at level 6 and 10 to 18 at level 7");
      nominal(44);
      margin_levels = 0;
      eye_everywhere(14, 3);
      run_training();
      expect_pass("three even codes", data_need[0] + 1);
      check(pi_code == 5'd14, $sformatf("code %0d at the middle of codes 10 to 18", pi_code));
    end

    if (mine()) begin
      // A common eye of eight codes, the lanes of odd index one code later
      $display("common eye of codes 10 to 17");
      nominal(45);
      margin_levels = 0;
      for (int n = 0; n < 8; n++) begin
        eye_centre[n] = 13 + (n % 2);
        eye_half[n]   = 4;
      end
      run_training();
      expect_pass("eight codes", data_need[0]);
      check(pi_code == 5'd14, $sformatf("code %0d, the upper middle of codes 10 to 17", pi_code));
    end

    if (mine()) begin
      // Every lane's codes 17 to 1 at level 6, thirteen codes that start on an odd one
      $display("every lane opens codes 17 to 1 at level 6");
      nominal(41);
      margin_levels = 0;
      eye_everywhere(23, 6);
      run_training();
      expect_pass("odd eye", 6);
      check(pi_code == 5'd22, $sformatf("code %0d is five codes above code 17", pi_code));
    end

    if (mine()) begin
      // Every code passes at the chosen level, the costliest centre scan, on PRBS31's longer flush
      $display("eye open at every code, PRBS31");
      nominal(25);
      prbs31_mode = 1'b1;
      eye_everywhere(26, 13);
      run_training();
      prbs31_mode = 1'b0;
      expect_pass("wide eye", data_need[0] + 1);
      check(step_clocks[StepCentre] <= CentreLimit,
            $sformatf("wide eye: centre step took %0d word clocks, limit %0d", step_clocks[StepCentre], CentreLimit));
      keep_worst();
    end

    $display("every step held until its time-out");
    for (int s = 1; s <= 6; s++) begin
      if (mine()) begin
        nominal(30 + s);
        stall_step = s;
        run_training();
        expect_fail($sformatf("step %0d held", s), 3'(s), int'(CauseTimeout), 0);
        check(step_clocks[s] >= step_limit(3'(s)) && step_clocks[s] <= step_limit(3'(s)) + 2,
              $sformatf("step %0d timed out after %0d word clocks, limit %0d", s, step_clocks[s], step_limit(3'(s))));
      end
    end

    $display("worst clocks per step over the passing runs: trim %0d, clock %0d, retrim %0d, data %0d, centre %0d, framing %0d, total %0d",
             worst[StepTrim], worst[StepClock], worst[StepRetrim], worst[StepData], worst[StepCentre],
             worst[StepFraming], worst_total);
    check(worst_total <= StepsLimit, $sformatf("worst training %0d word clocks, within the steps' %0d", worst_total,
                                               StepsLimit));
    $display("part %0d of %0d ran %0d of the %0d cases", part, parts, cases_run, case_count);
    check(cases_run > 0, "this part ran a case");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
