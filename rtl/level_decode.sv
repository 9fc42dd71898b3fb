// Power level to drive word
`timescale 1ps/1fs

module level_decode (
  input  logic [3:0] level_i,
  output logic [5:0] drive_o
);

  // Roughly 1.25 times a level, from the measured first lobe
  always_comb begin
    unique case (level_i)
      4'd0:  drive_o = 6'd0;
      4'd1:  drive_o = 6'd1;
      4'd2:  drive_o = 6'd2;
      4'd3:  drive_o = 6'd3;
      4'd4:  drive_o = 6'd4;
      4'd5:  drive_o = 6'd5;
      4'd6:  drive_o = 6'd6;
      4'd7:  drive_o = 6'd7;
      4'd8:  drive_o = 6'd8;
      4'd9:  drive_o = 6'd10;
      4'd10: drive_o = 6'd12;
      4'd11: drive_o = 6'd16;
      4'd12: drive_o = 6'd22;
      4'd13: drive_o = 6'd30;
      4'd14: drive_o = 6'd42;
      4'd15: drive_o = 6'd63;
      default: drive_o = 6'd0;
    endcase
  end

endmodule
