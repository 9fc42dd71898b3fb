// Word to quarter-rate nibbles
`timescale 1ps/1fs

module tx_gearbox (
  input  logic        clk_i,
  input  logic        tx_clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [3:0]  nibble_o
);

  logic [15:0] word_q;
  logic        toggle_q;
  logic        toggle_sync, toggle_seen_q;
  logic [11:0] rest_q;

  // Word clock side
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= '0;
      toggle_q <= 1'b0;
    end else begin
      word_q   <= word_i;
      toggle_q <= ~toggle_q;
    end
  end

  // Load a word two cycles after its toggle arrives, while word_q is stable
  sync_2ff u_sync_toggle (
    .clk_i  (tx_clk_i),
    .rst_ni (rst_ni),
    .d_i    (toggle_q),
    .q_o    (toggle_sync)
  );

  always_ff @(posedge tx_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_seen_q <= 1'b0;
      nibble_o      <= '0;
      rest_q        <= '0;
    end else if (toggle_sync != toggle_seen_q) begin
      toggle_seen_q <= toggle_sync;
      nibble_o      <= word_q[15:12];
      rest_q        <= word_q[11:0];
    end else begin
      nibble_o      <= rest_q[11:8];
      rest_q        <= {rest_q[7:0], 4'd0};
    end
  end

endmodule
