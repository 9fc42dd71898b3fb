// Byte to word with bit-slip and word delay
`timescale 1ps/1fs

module rx_gearbox (
  input  logic        rx_clk_i,
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  byte_i,
  input  logic [3:0]  slip_i,
  input  logic [1:0]  delay_i,
  output logic [15:0] word_o,
  output logic        valid_o
);

  // Receive clock side
  logic       rx_rst_n;
  logic       phase_q;
  logic [7:0] first_q, first_bits, second_bits;
  logic [2:0] wr_bin_q, wr_gray_q, rd_gray_rx;
  logic       full;
  logic [15:0] fifo_q [4];

  sync_2ff #(.Width(1)) u_rx_reset (
    .clk_i  (rx_clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rx_rst_n)
  );

  // Put the first received bit on top of each byte
  assign first_bits  = {first_q[0], first_q[1], first_q[2], first_q[3],
                         first_q[4], first_q[5], first_q[6], first_q[7]};
  assign second_bits = {byte_i[0], byte_i[1], byte_i[2], byte_i[3],
                        byte_i[4], byte_i[5], byte_i[6], byte_i[7]};

  assign full = (wr_gray_q == {~rd_gray_rx[2:1], rd_gray_rx[0]});

  always_ff @(posedge rx_clk_i or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      phase_q   <= 1'b0;
      first_q   <= '0;
      wr_bin_q  <= '0;
      wr_gray_q <= '0;
    end else begin
      phase_q <= ~phase_q;
      if (!phase_q) begin
        first_q <= byte_i;
      end else if (!full) begin
        wr_bin_q  <= wr_bin_q + 3'd1;
        wr_gray_q <= (wr_bin_q + 3'd1) ^ ((wr_bin_q + 3'd1) >> 1);
      end
    end
  end

  // FIFO storage is written only on the receive clock and has no reset
  always_ff @(posedge rx_clk_i) begin
    if (phase_q && !full) fifo_q[wr_bin_q[1:0]] <= {first_bits, second_bits};
  end

  // Word clock side
  logic [2:0]  rd_bin_q, rd_gray_q, wr_gray_sync;
  logic        empty;
  logic [15:0] raw_q, previous_q, slipped;
  logic        raw_valid_q, slipped_valid_q;
  logic [31:0] pair;
  logic [15:0] line_q [4];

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

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rd_bin_q    <= '0;
      rd_gray_q   <= '0;
      raw_q       <= '0;
      raw_valid_q <= 1'b0;
    end else begin
      raw_valid_q <= !empty;
      if (!empty) begin
        raw_q     <= fifo_q[rd_bin_q[1:0]];
        rd_bin_q  <= rd_bin_q + 3'd1;
        rd_gray_q <= (rd_bin_q + 3'd1) ^ ((rd_bin_q + 3'd1) >> 1);
      end
    end
  end

  // Slip takes each word that many bits earlier in the stream
  assign pair    = {previous_q, raw_q};
  assign slipped = pair[{1'b0, slip_i} +: 16];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q      <= '0;
      slipped_valid_q <= 1'b0;
      for (int i = 0; i < 4; i++) line_q[i] <= '0;
    end else begin
      slipped_valid_q <= raw_valid_q;
      if (raw_valid_q) begin
        previous_q <= raw_q;
        line_q[0]  <= slipped;
        for (int i = 1; i < 4; i++) line_q[i] <= line_q[i-1];
      end
    end
  end

  // Word delay counts words, not clocks
  assign word_o  = line_q[delay_i];
  assign valid_o = slipped_valid_q;

endmodule
