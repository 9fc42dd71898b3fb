// Reset test of the slice logic
`timescale 1ps/1fs

module tb_reset;

  localparam real WordPs      = 2000.0;
  localparam int  ResetClocks = 5;
  localparam int  AfterClocks = 4;

  logic             clk = 1'b0;
  logic             rst_n;
  logic [15:0]      bus_rdata;
  logic [7:0][15:0] tx_word;
  logic [3:0]       tx_level, clk_level;
  logic             tx_idle, track_hold;
  logic [8:0][4:0]  trim;
  logic [4:0]       pi_code;
  logic [15:0]      status;

  // Inputs held at known values, with no forwarded clock as at power-up
  slice_logic u_logic (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .bus_we_i     (1'b0),
    .bus_re_i     (1'b0),
    .bus_addr_i   (6'd0),
    .bus_wdata_i  (16'd0),
    .bus_rdata_o  (bus_rdata),
    .tx_word_o    (tx_word),
    .tx_level_o   (tx_level),
    .clk_level_o  (clk_level),
    .tx_idle_o    (tx_idle),
    .track_hold_o (track_hold),
    .trim_o       (trim),
    .pi_code_o    (pi_code),
    .cmp_i        (9'd0),
    .rx_clk_i     (1'b0),
    .rx_byte_i    (64'd0),
    .status_o     (status)
  );

  always #(WordPs / 2) clk = ~clk;

  // Every output bit in one vector
  localparam int OutputBits = $bits(bus_rdata) + $bits(tx_word) + $bits(tx_level) + $bits(clk_level) +
                              $bits(tx_idle) + $bits(track_hold) + $bits(trim) + $bits(pi_code) + $bits(status);

  logic [OutputBits-1:0] outputs;
  assign outputs = {bus_rdata, tx_word, tx_level, clk_level, tx_idle, track_hold, trim, pi_code, status};

  initial begin
    int unknown;
    rst_n = 1'b0;
    $display("tb_reset: reset held for %0d clocks", ResetClocks);
    repeat (ResetClocks) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    $display("tb_reset: reset released");
    repeat (AfterClocks) @(posedge clk);
    @(negedge clk);

    // Count output bits that are x or z
    unknown = 0;
    for (int position = 0; position < OutputBits; position++) begin
      if ($isunknown(outputs[position])) begin
        unknown++;
        $display("tb_reset: output bit %0d is %b", position, outputs[position]);
      end
    end
    $display("tb_reset: %0d clocks after release, %0d of %0d output bits unknown", AfterClocks, unknown,
             OutputBits);
    $display("unknown_outputs = %0d", unknown);
    $display("output_bits = %0d", OutputBits);
    $finish;
  end

endmodule
