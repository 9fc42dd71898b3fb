// Power level decode
`timescale 1ps/1fs

module tb_level_decode;

  logic [3:0] level;
  logic [5:0] drive;
  int         failures = 0;

  level_decode u_dut (
    .level_i (level),
    .drive_o (drive)
  );

  // Drive words of levels 0 to 15, level 0 off
  int expected [16] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 22, 30, 42, 63};

  initial begin
    $display("level to drive word");
    for (int l = 0; l < 16; l++) begin
      level = 4'(l);
      #10;
      if (int'(drive) != expected[l]) begin
        failures++;
        $display("  FAIL level %0d gives %0d, not %0d", l, drive, expected[l]);
      end else begin
        $display("  ok   level %0d gives %0d", l, drive);
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
