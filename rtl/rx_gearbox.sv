// Bytes to words with bit-slip and word delay
`timescale 1ps/1fs

module rx_gearbox #(
  parameter int Lanes = 8
) (
  input  logic                    rx_clk_i,
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic [Lanes-1:0][7:0]   byte_i,
  input  logic [Lanes-1:0][3:0]   slip_i,
  input  logic [Lanes-1:0][1:0]   delay_i,
  output logic [Lanes-1:0][15:0]  word_o,
  output logic                    valid_o
);

  // Every lane's bytes arrive on the same forwarded clock, so one set of FIFO pointers serves them all
  localparam int Fill = 5;

  // Receive clock side
  logic                   rx_rst_n;
  logic                   phase_q;
  logic [Lanes-1:0][7:0]  first_q;
  logic [Lanes-1:0][15:0] packed_word;
  logic [2:0]             wr_bin_q, wr_gray_q, rd_gray_rx;
  logic                   full;
  logic [Lanes-1:0][15:0] fifo_q [4];

  sync_2ff #(.Width(1)) u_rx_reset (
    .clk_i  (rx_clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rx_rst_n)
  );

  // Put the first received bit of each byte on top
  for (genvar n = 0; n < Lanes; n++) begin : g_pack
    for (genvar b = 0; b < 8; b++) begin : g_bit
      assign packed_word[n][15 - b] = first_q[n][b];
      assign packed_word[n][7 - b]  = byte_i[n][b];
    end
  end

  assign full = (wr_gray_q == {~rd_gray_rx[2:1], rd_gray_rx[0]});

  always_ff @(posedge rx_clk_i or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      phase_q   <= 1'b0;
      wr_bin_q  <= '0;
      wr_gray_q <= '0;
    end else begin
      phase_q <= ~phase_q;
      if (phase_q && !full) begin
        wr_bin_q  <= wr_bin_q + 3'd1;
        wr_gray_q <= (wr_bin_q + 3'd1) ^ ((wr_bin_q + 3'd1) >> 1);
      end
    end
  end

  // Byte and FIFO storage have no reset. The first byte is taken on every clock, because only the one taken
  // just before a write is used.
  always_ff @(posedge rx_clk_i) begin
    first_q <= byte_i;
    if (phase_q && !full) fifo_q[wr_bin_q[1:0]] <= packed_word;
  end

  // Word clock side
  logic [2:0]             rd_bin_q, rd_gray_q, wr_gray_sync;
  logic                   empty;
  logic                   raw_valid_q, slipped_valid_q;
  logic [2:0]             fill_q;
  logic [Lanes-1:0][15:0] raw_q, previous_q, slipped;
  logic [Lanes-1:0][15:0] line_q [4];

  sync_2ff #(.Width(3)) u_sync_wr (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (wr_gray_q),
    .q_o    (wr_gray_sync)
  );

  sync_2ff #(.Width(3)) u_sync_rd (
    .clk_i  (rx_clk_i),
    .rst_ni (rx_rst_n),
    .d_i    (rd_gray_q),
    .q_o    (rd_gray_rx)
  );

  assign empty = (wr_gray_sync == rd_gray_q);

  // Words are valid once the slip and the longest word delay hold received bits only
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rd_bin_q        <= '0;
      rd_gray_q       <= '0;
      raw_valid_q     <= 1'b0;
      slipped_valid_q <= 1'b0;
      fill_q          <= '0;
    end else begin
      raw_valid_q     <= !empty;
      slipped_valid_q <= raw_valid_q;
      if (!empty) begin
        rd_bin_q  <= rd_bin_q + 3'd1;
        rd_gray_q <= (rd_bin_q + 3'd1) ^ ((rd_bin_q + 3'd1) >> 1);
      end
      if (raw_valid_q && fill_q != 3'(Fill)) fill_q <= fill_q + 3'd1;
    end
  end

  // Slip takes each word that many bits earlier in the stream, and word delay counts words, not clocks
  for (genvar n = 0; n < Lanes; n++) begin : g_lane
    assign slipped[n] = 16'({previous_q[n], raw_q[n]} >> slip_i[n]);
    assign word_o[n]  = line_q[delay_i[n]][n];
  end

  // The FIFO is read on every clock, also while it is empty, because the word is used only behind
  // raw_valid_q. A word read from an empty FIFO can be caught mid-write, and is never taken.
  always_ff @(posedge clk_i) begin
    raw_q <= fifo_q[rd_bin_q[1:0]];
    if (raw_valid_q) begin
      previous_q <= raw_q;
      line_q[0]  <= slipped;
      for (int i = 1; i < 4; i++) line_q[i] <= line_q[i-1];
    end
  end

  assign valid_o = slipped_valid_q && (fill_q == 3'(Fill));

endmodule
