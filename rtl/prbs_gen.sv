// PRBS7 and PRBS31 generator
`timescale 1ps/1fs

module prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        load_i,
  input  logic        prbs31_i,
  input  logic [30:0] seed_i,
  output logic [15:0] word_o
);

  // Register holds the last 31 bits sent, newest in bit 30
  logic [30:0] state_q, state_d, seed;
  logic [15:0] long_bits, short_bits, fresh;
  logic [15:0] word_d;
  logic        locked;

  // Sixteen bits of x^31 + x^28 + 1 need only the register
  assign long_bits = state_q[15:0] ^ state_q[18:3];

  // Sixteen bits of x^7 + x^6 + 1 in three stages, each feeding the next
  logic [5:0] first_six, second_six;
  logic [3:0] last_four;
  assign first_six  = state_q[29:24] ^ state_q[30:25];
  assign second_six = {first_six[4:0], state_q[30]} ^ first_six;
  assign last_four  = second_six[3:0] ^ {second_six[2:0], first_six[5]};
  assign short_bits = {last_four, second_six, first_six};

  assign fresh = prbs31_i ? long_bits : short_bits;

  // First bit sent is bit 15
  assign word_d = {fresh[0], fresh[1], fresh[2],  fresh[3],  fresh[4],  fresh[5],  fresh[6],  fresh[7],
                   fresh[8], fresh[9], fresh[10], fresh[11], fresh[12], fresh[13], fresh[14], fresh[15]};

  // Keep the seed off zero, which would lock either register
  assign seed   = (seed_i[30:24] == 7'd0) ? (seed_i | 31'h40000000) : seed_i;
  assign locked = prbs31_i ? (state_q == 31'd0) : (state_q[30:24] == 7'd0);

  // Reload after reset, on request, or when a mode change left the register at zero
  assign state_d = (load_i || locked) ? seed : {fresh, state_q[30:16]};

  // The word leaves unregistered, because the top registers it once on its way to the pins
  assign word_o = (load_i || locked) ? 16'd0 : word_d;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) state_q <= '0;
    else         state_q <= state_d;
  end

endmodule
