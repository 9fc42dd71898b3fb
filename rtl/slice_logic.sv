// Receiving die logic of one slice
`timescale 1ps/1fs

module slice_logic (
  input  logic             clk_i,
  input  logic             rst_ni,

  input  logic             bus_we_i,
  input  logic             bus_re_i,
  input  logic [5:0]       bus_addr_i,
  input  logic [15:0]      bus_wdata_i,
  output logic [15:0]      bus_rdata_o,

  output logic [7:0][15:0] tx_word_o,
  output logic [3:0]       tx_level_o,
  output logic [3:0]       clk_level_o,
  output logic             tx_idle_o,
  output logic             track_hold_o,
  output logic [8:0][4:0]  trim_o,
  output logic [4:0]       pi_code_o,

  input  logic [8:0]       cmp_i,
  input  logic             rx_clk_i,
  input  logic [7:0][7:0]  rx_byte_i,
  output logic [15:0]      status_o
);

  // Register block
  logic             train_idle, train_hold;
  logic             start, clear, prbs31, polarity_override;
  logic             busy;
  logic [3:0]       train_tx_level, train_clk_level;
  logic [4:0]       train_pi_code;
  logic [8:0][4:0]  train_trim;
  logic [7:0][3:0]  train_slip, slip;
  logic [7:0][1:0]  train_delay, delay;
  logic [7:0]       train_polarity, polarity;
  logic [15:0]      clocks;
  logic [7:0][15:0] errors;
  logic [15:0]      words;
  logic             shmoo_we, shmoo_centre;
  logic [3:0]       shmoo_level;
  logic [27:0]      shmoo_row;

  regs u_regs (
    .clk_i               (clk_i),
    .rst_ni              (rst_ni),
    .bus_we_i            (bus_we_i),
    .bus_re_i            (bus_re_i),
    .bus_addr_i          (bus_addr_i),
    .bus_wdata_i         (bus_wdata_i),
    .bus_rdata_o         (bus_rdata_o),
    .start_o             (start),
    .clear_o             (clear),
    .prbs31_o            (prbs31),
    .tx_idle_o           (tx_idle_o),
    .track_hold_o        (track_hold_o),
    .polarity_override_o (polarity_override),
    .train_busy_i        (busy),
    .train_tx_idle_i     (train_idle),
    .train_track_hold_i  (train_hold),
    .train_tx_level_i    (train_tx_level),
    .train_clk_level_i   (train_clk_level),
    .train_pi_code_i     (train_pi_code),
    .train_trim_i        (train_trim),
    .train_slip_i        (train_slip),
    .train_delay_i       (train_delay),
    .train_polarity_i    (train_polarity),
    .tx_level_o          (tx_level_o),
    .clk_level_o         (clk_level_o),
    .pi_code_o           (pi_code_o),
    .trim_o              (trim_o),
    .slip_o              (slip),
    .delay_o             (delay),
    .polarity_o          (polarity),
    .status_i            (status_o),
    .clocks_i            (clocks),
    .errors_i            (errors),
    .words_i             (words),
    .shmoo_we_i          (shmoo_we),
    .shmoo_centre_i      (shmoo_centre),
    .shmoo_level_i       (shmoo_level),
    .shmoo_row_i         (shmoo_row)
  );

  // Offset trim
  logic            trim_start, trim_busy, trim_done, trim_fail;
  logic [8:0]      trim_mask;
  logic [3:0]      trim_index;
  logic [8:0][4:0] trim_code;

  offset_trim #(.SettleClocks(6)) u_offset_trim (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .start_i (trim_start),
    .mask_i  (trim_mask),
    .cmp_i   (cmp_i),
    .trim_o  (trim_code),
    .busy_o  (trim_busy),
    .done_o  (trim_done),
    .fail_o  (trim_fail),
    .index_o (trim_index)
  );

  // Forwarded clock divided by eight for counting on the word clock
  logic       rx_rst_n;
  logic [2:0] rx_count_q;
  logic       rx_toggle;

  sync_2ff u_rx_reset (
    .clk_i  (rx_clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rx_rst_n)
  );

  always_ff @(posedge rx_clk_i or negedge rx_rst_n) begin
    if (!rx_rst_n) rx_count_q <= '0;
    else           rx_count_q <= rx_count_q + 3'd1;
  end

  sync_2ff u_rx_toggle (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (rx_count_q[2]),
    .q_o    (rx_toggle)
  );

  // Lanes, received through one gearbox whose FIFO serves every lane on the same clocks
  logic [7:0][15:0] prbs_word, rx_word, corrected;
  logic             rx_valid;
  logic [7:0]       inverted;
  logic [7:0][15:0] frame_tx;
  logic             framing, check_clear;

  rx_gearbox #(.Lanes(8)) u_rx_gearbox (
    .rx_clk_i (rx_clk_i),
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .byte_i   (rx_byte_i),
    .slip_i   (slip),
    .delay_i  (delay),
    .word_o   (rx_word),
    .valid_o  (rx_valid)
  );

  for (genvar n = 0; n < 8; n++) begin : g_lane
    prbs_gen u_prbs_gen (
      .clk_i    (clk_i),
      .rst_ni   (rst_ni),
      .load_i   (start),
      .prbs31_i (prbs31),
      .seed_i   (31'h2545f491 ^ (31'(n + 1) * 31'h01234567)),
      .word_o   (prbs_word[n])
    );

    assign corrected[n] = rx_word[n] ^ {16{polarity[n]}};

    prbs_check u_prbs_check (
      .clk_i      (clk_i),
      .rst_ni     (rst_ni),
      .prbs31_i   (prbs31),
      .valid_i    (rx_valid),
      .word_i     (corrected[n]),
      .clear_i    (check_clear || clear),
      .errors_o   (errors[n]),
      .inverted_o (inverted[n])
    );
  end

  // Words checked since the last clear, counted once for every lane from the third word after reset,
  // as each checker counts its errors
  logic [1:0] primed_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      primed_q <= '0;
      words    <= '0;
    end else begin
      if (rx_valid && primed_q != 2'd2) primed_q <= primed_q + 2'd1;
      if (check_clear || clear)                                   words <= '0;
      else if (rx_valid && primed_q == 2'd2 && words != 16'hffff) words <= words + 16'd1;
    end
  end

  // Training
  train u_train (
    .clk_i               (clk_i),
    .rst_ni              (rst_ni),
    .start_i             (start),
    .prbs31_i            (prbs31),
    .polarity_override_i (polarity_override),
    .polarity_i          (polarity),
    .trim_start_o        (trim_start),
    .trim_mask_o         (trim_mask),
    .trim_busy_i         (trim_busy),
    .trim_done_i         (trim_done),
    .trim_fail_i         (trim_fail),
    .trim_index_i        (trim_index),
    .trim_code_i         (trim_code),
    .rx_toggle_i         (rx_toggle),
    .check_clear_o       (check_clear),
    .errors_i            (errors),
    .words_i             (words),
    .inverted_i          (inverted),
    .word_i              (corrected),
    .valid_i             (rx_valid),
    .busy_o              (busy),
    .tx_idle_o           (train_idle),
    .track_hold_o        (train_hold),
    .framing_o           (framing),
    .frame_tx_o          (frame_tx),
    .tx_level_o          (train_tx_level),
    .clk_level_o         (train_clk_level),
    .pi_code_o           (train_pi_code),
    .trim_o              (train_trim),
    .slip_o              (train_slip),
    .delay_o             (train_delay),
    .polarity_o          (train_polarity),
    .status_o            (status_o),
    .clocks_o            (clocks),
    .shmoo_we_o          (shmoo_we),
    .shmoo_centre_o      (shmoo_centre),
    .shmoo_level_o       (shmoo_level),
    .shmoo_row_o         (shmoo_row)
  );

  // Words to the transmitting die
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) tx_word_o <= '0;
    else         tx_word_o <= framing ? frame_tx : prbs_word;
  end

endmodule
