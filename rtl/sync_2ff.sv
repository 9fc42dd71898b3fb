// Two-flop synchroniser
`timescale 1ps/1fs

module sync_2ff #(
  parameter int   Width      = 1,
  parameter logic ResetValue = 1'b0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  output logic [Width-1:0] q_o
);

  logic [Width-1:0] meta_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= {Width{ResetValue}};
      q_o    <= {Width{ResetValue}};
    end else begin
      meta_q <= d_i;
      q_o    <= meta_q;
    end
  end

endmodule
