// Transmit and receive gearboxes
`timescale 1ps/1fs

module tb_gearbox;

  logic        clk = 1'b0, tx_clk = 1'b0, rx_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] tx_word = '0;
  logic [3:0]  nibble;
  logic [7:0]  rx_byte = '0;
  logic [3:0]  slip = '0;
  logic [1:0]  delay = '0;
  logic [15:0] rx_word, next_word;
  logic        rx_valid;
  int          failures = 0;
  int          rx_phase_ps = 0;

  tx_gearbox u_tx (
    .clk_i    (clk),
    .tx_clk_i (tx_clk),
    .rst_ni   (rst_n),
    .word_i   (tx_word),
    .nibble_o (nibble)
  );

  // Two lanes on the same bytes, the second slipped one bit further than the first
  rx_gearbox #(.Lanes(2)) u_rx (
    .rx_clk_i (rx_clk),
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .byte_i   ({rx_byte, rx_byte}),
    .slip_i   ({slip + 4'd1, slip}),
    .delay_i  ({delay, delay}),
    .word_o   ({next_word, rx_word}),
    .valid_o  (rx_valid)
  );

  always #1000 clk = ~clk;
  always #250 tx_clk = ~tx_clk;

  initial begin
    #(rx_phase_ps);
    forever #500 rx_clk = ~rx_clk;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("  FAIL %s", what);
    end else begin
      $display("  ok   %s", what);
    end
  endtask

  // Words sent on the word clock, and the bit stream they make
  logic [15:0] sent [1024];
  int          sent_count = 0;
  always @(posedge clk) begin
    tx_word <= $urandom;
    sent[sent_count % 1024] <= tx_word;
    sent_count <= sent_count + 1;
  end

  // Nibbles as they leave the transmit gearbox, bit 3 first
  bit tx_bits [8192];
  int tx_bit_count = 0;
  always @(posedge tx_clk) begin
    for (int b = 3; b >= 0; b--) begin
      tx_bits[tx_bit_count % 8192] = nibble[b];
      tx_bit_count++;
    end
  end

  // Bytes to the receive gearbox from the same stream, 64 bits behind it and shifted by an arbitrary boundary
  int boundary = 0;
  int byte_count = 0;
  always @(posedge rx_clk) begin
    for (int k = 0; k < 8; k++) rx_byte[k] <= tx_bits[(byte_count * 8 + k + boundary + 8192 - 64) % 8192];
    byte_count <= byte_count + 1;
  end

  // Find the latency of the transmit path in words
  function automatic bit word_in_stream(input logic [15:0] word, input int start);
    for (int b = 0; b < 16; b++) if (tx_bits[(start + b) % 8192] != word[15-b]) return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    int offset, good;
    #100 rst_n = 1'b0;
    #2500 rst_n = 1'b1;

    $display("transmit gearbox");
    repeat (50) @(posedge clk);
    // Every word sent appears in the bit stream on a 16-bit boundary, bit 15 first
    good = 0;
    offset = -1;
    for (int s = 0; s < 16 * 40 && offset < 0; s++) if (word_in_stream(sent[20], s)) offset = s;
    if (offset >= 0) for (int k = 20; k < 40; k++) if (word_in_stream(sent[k], offset + (k - 20) * 16)) good++;
    check(offset >= 0 && offset % 4 == 0, $sformatf("word 20 starts on a nibble, at bit %0d of the stream", offset));
    check(good == 20, $sformatf("%0d of 20 words follow in order", good));

    // Receive gearbox: every slip finds the word boundary once, and the word delay adds words
    for (int trial = 0; trial < 3; trial++) begin
      int slip_found, lag_found;
      boundary = (trial * 5 + 3) % 16;
      $display("receive gearbox, byte boundary %0d", boundary);
      slip_found = -1;
      lag_found  = -1;
      delay = 2'd0;
      for (int s = 0; s < 16; s++) begin
        int hits;
        slip = 4'(s);
        repeat (8) @(posedge clk);
        hits = 0;
        for (int k = 0; k < 16; k++) begin
          @(posedge clk);
          #1;
          if (rx_valid) begin
            for (int l = 0; l < 40; l++) begin
              if (rx_word == sent[(sent_count - l) % 1024]) begin
                hits++;
                if (k == 15) lag_found = l;
                break;
              end
            end
          end
        end
        if (hits >= 14) begin
          check(slip_found < 0, $sformatf("slip %0d gives the words as sent (%0d of 16)", s, hits));
          slip_found = s;
        end
      end
      check(slip_found >= 0, $sformatf("one slip found (%0d)", slip_found));
      if (slip_found >= 0 && slip_found < 15) begin
        slip = 4'(slip_found);
        repeat (8) @(posedge clk);
        #1;
        check(next_word[14:0] == rx_word[15:1],
              $sformatf("second lane's own slip takes each word a bit earlier (%h against %h)", next_word, rx_word));
      end
      if (slip_found >= 0) begin
        int lag_delayed;
        slip = 4'(slip_found);
        delay = 2'd3;
        repeat (10) @(posedge clk);
        #1;
        lag_delayed = -1;
        for (int l = 0; l < 40 && lag_delayed < 0; l++) if (rx_word == sent[(sent_count - l) % 1024]) lag_delayed = l;
        check(lag_delayed == lag_found + 3, $sformatf("word delay 3 adds three words (%0d to %0d)", lag_found, lag_delayed));
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
