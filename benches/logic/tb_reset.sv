// Reset test of the slice logic
`timescale 1ps/1fs

module tb_reset;

  localparam real WordPs      = 2000.0;
  localparam real RxPs        = 1000.0;
  localparam real RxPhasePs   = 310.0;
  localparam int  ResetClocks = 5;
  localparam int  AfterClocks = 64;

  logic             clk = 1'b0;
  logic             rx_clk = 1'b0;
  logic             rst_n;
  logic             bus_re = 1'b0;
  logic [5:0]       bus_addr = '0;
  logic [7:0][7:0]  rx_byte = '0;
  logic [15:0]      bus_rdata;
  logic [7:0][15:0] tx_word;
  logic [3:0]       tx_level, clk_level;
  logic             tx_idle, track_hold;
  logic [8:0][4:0]  trim;
  logic [4:0]       pi_code;
  logic [15:0]      status;

  // Every input known, with the forwarded clock running and bytes arriving on it from the start
  slice_logic u_logic (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .bus_we_i     (1'b0),
    .bus_re_i     (bus_re),
    .bus_addr_i   (bus_addr),
    .bus_wdata_i  (16'd0),
    .bus_rdata_o  (bus_rdata),
    .tx_word_o    (tx_word),
    .tx_level_o   (tx_level),
    .clk_level_o  (clk_level),
    .tx_idle_o    (tx_idle),
    .track_hold_o (track_hold),
    .trim_o       (trim),
    .pi_code_o    (pi_code),
    .cmp_i        (9'h0a5),
    .rx_clk_i     (rx_clk),
    .rx_byte_i    (rx_byte),
    .status_o     (status)
  );

  always #(WordPs / 2) clk = ~clk;

  initial begin
    #(RxPhasePs);
    forever #(RxPs / 2) rx_clk = ~rx_clk;
  end

  // Change every byte a little after each forwarded clock edge, as the demultiplexer does
  always @(posedge rx_clk) begin
    #(RxPs / 4);
    for (int lane = 0; lane < 8; lane++) rx_byte[lane] = 8'(rx_byte[lane] * 5 + lane + 1);
  end

  // Every output bit in one vector
  localparam int OutputBits = $bits(bus_rdata) + $bits(tx_word) + $bits(tx_level) + $bits(clk_level) +
                              $bits(tx_idle) + $bits(track_hold) + $bits(trim) + $bits(pi_code) + $bits(status);

  logic [OutputBits-1:0] outputs;
  assign outputs = {bus_rdata, tx_word, tx_level, clk_level, tx_idle, track_hold, trim, pi_code, status};

  // Check every output bit on every edge of both clocks while checking is on
  logic                  checking = 1'b0;
  logic [OutputBits-1:0] seen_unknown = '0;
  int                    samples = 0;
  int                    unknown_samples = 0;

  task automatic check_outputs(input string clock_name);
    if (!checking) return;
    samples++;
    if (!$isunknown(outputs)) return;
    for (int position = 0; position < OutputBits; position++) begin
      if ($isunknown(outputs[position])) begin
        unknown_samples++;
        if (!seen_unknown[position])
          $display("tb_reset: output bit %0d is %b at %0t ps, %s edge", position, outputs[position], $realtime,
                   clock_name);
        seen_unknown[position] = 1'b1;
      end
    end
  endtask

  always @(clk) check_outputs("word clock");
  always @(rx_clk) check_outputs("forwarded clock");

  // Read every register in turn after release, so that counts and status reach the read port
  always @(negedge clk) if (bus_re) bus_addr <= bus_addr + 6'd1;

  initial begin
    int unknown;
    rst_n = 1'b0;
    checking = 1'b1;
    $display("tb_reset: reset held for %0d word clocks with the forwarded clock running", ResetClocks);
    repeat (ResetClocks) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    bus_re = 1'b1;
    $display("tb_reset: reset released, every register read in turn");
    repeat (AfterClocks) @(posedge clk);
    @(negedge clk);
    check_outputs("last");
    checking = 1'b0;

    unknown = 0;
    for (int position = 0; position < OutputBits; position++) if (seen_unknown[position]) unknown++;
    $display("tb_reset: %0d samples of %0d output bits through %0d word clocks after release, %0d unknown bit samples",
             samples, OutputBits, AfterClocks, unknown_samples);
    $display("unknown_outputs = %0d", unknown);
    $display("output_bits = %0d", OutputBits);
    $display("tb_reset: end of run");
    $finish;
  end

endmodule
