// Self-synchronising PRBS checker
`timescale 1ps/1fs

module prbs_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs31_i,
  input  logic        valid_i,
  input  logic [15:0] word_i,
  input  logic        clear_i,
  output logic [15:0] errors_o,
  output logic        inverted_o
);

  logic [30:0] history_q;
  logic [46:0] stream;
  logic [15:0] syndrome, zero_run, one_run, run_error, bit_errors;
  logic [1:0]  primed_q;
  logic        all_ones_q;
  logic [4:0]  error_bits;
  logic [16:0] errors_sum;

  assign stream = {history_q, word_i};

  // Predict each bit from the received bits seven or thirty-one before it
  assign syndrome = prbs31_i ? (stream[15:0] ^ stream[46:31] ^ stream[43:28])
                             : (stream[15:0] ^ stream[22:7]  ^ stream[21:6]);

  // A one anywhere in each of the sixteen windows of one width. Each window is the end of one block of that
  // width joined to the start of the next, so that the sixteen windows share their gates.
  function automatic logic [15:0] window_any(input logic [46:0] bits, input int width);
    logic [46:0] suffix, prefix;
    logic [15:0] any;
    for (int i = 46; i >= 0; i--) begin
      if (i == 46 || i % width == width - 1) suffix[i] = bits[i];
      else                                   suffix[i] = bits[i] | suffix[i + 1];
    end
    for (int i = 0; i < 47; i++) begin
      if (i % width == 0) prefix[i] = bits[i];
      else                prefix[i] = bits[i] | prefix[i - 1];
    end
    for (int j = 0; j < 16; j++) begin
      if (j % width == 0) any[j] = suffix[j];
      else                any[j] = suffix[j] | prefix[j + width - 1];
    end
    return any;
  endfunction

  // Flag runs longer than the pattern holds, so stuck lanes count errors
  assign zero_run = prbs31_i ? ~window_any(stream, 31) : ~window_any(stream, 7);
  assign one_run  = prbs31_i ? ~window_any(~stream, 32) : ~window_any(~stream, 8);

  assign run_error = zero_run | one_run;

  assign bit_errors = syndrome | run_error;

  assign error_bits = 5'(bit_errors[0])  + 5'(bit_errors[1])  + 5'(bit_errors[2])  + 5'(bit_errors[3])
                    + 5'(bit_errors[4])  + 5'(bit_errors[5])  + 5'(bit_errors[6])  + 5'(bit_errors[7])
                    + 5'(bit_errors[8])  + 5'(bit_errors[9])  + 5'(bit_errors[10]) + 5'(bit_errors[11])
                    + 5'(bit_errors[12]) + 5'(bit_errors[13]) + 5'(bit_errors[14]) + 5'(bit_errors[15]);

  assign errors_sum = {1'b0, errors_o} + {12'd0, error_bits};

  // Received bits, kept without reset because nothing is counted before two words have filled them
  always_ff @(posedge clk_i) begin
    if (valid_i) history_q <= stream[30:0];
  end

  // Count only once the history holds two words of received bits
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      primed_q   <= '0;
      all_ones_q <= 1'b0;
      errors_o   <= '0;
      inverted_o <= 1'b0;
    end else begin
      inverted_o <= 1'b0;
      if (clear_i) errors_o <= '0;
      if (valid_i) begin
        if (primed_q != 2'd2) primed_q <= primed_q + 2'd1;
        if (primed_q == 2'd2) begin
          if (!clear_i) errors_o <= errors_sum[16] ? 16'hffff : errors_sum[15:0];

          // Two words whose every bit disagrees are the inverted pattern. Skip a word that ends a
          // run of ones too long for the pattern, because a lane resting high also disagrees on
          // every bit.
          if (&syndrome && !(|one_run)) begin
            all_ones_q <= ~all_ones_q;
            inverted_o <= all_ones_q;
          end else begin
            all_ones_q <= 1'b0;
          end
        end
      end
    end
  end

endmodule
