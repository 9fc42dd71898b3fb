// Comparator offset trim
`timescale 1ps/1fs

module offset_trim #(
  parameter int SettleClocks = 5
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            start_i,
  input  logic [8:0]      mask_i,
  input  logic [8:0]      cmp_i,
  output logic [8:0][4:0] trim_o,
  output logic            busy_o,
  output logic            done_o,
  output logic            fail_o,
  output logic [3:0]      index_o
);

  typedef enum logic [3:0] {
    Idle, RailLow, RailHigh, RailLowAgain, UpReset, UpProbe, DownReset, DownProbe,
    BelowReset, BelowProbe, UpAgain, AboveReset, AboveProbe, DownAgain, Finish
  } state_e;

  state_e          state_q;
  logic [8:0]      cmp_sync, above;
  logic [3:0]      timer_q;
  logic [2:0]      probe_q;
  logic [8:0][4:0] up_lo_q, up_hi_q, down_lo_q, down_hi_q;
  logic [8:0][4:0] up_mid, down_mid, centre, below_up, above_down;
  logic [8:0]      below_q, above_q, up_held_q, down_held_q, round_up;
  logic [8:0]      out_of_range, checked_q, bad;
  logic [3:0]      first_bad;
  logic [6:0]      quarters [9];

  // Each comparator through its own synchroniser
  for (genvar c = 0; c < 9; c++) begin : g_sync
    sync_2ff u_sync (
      .clk_i  (clk_i),
      .rst_ni (rst_ni),
      .d_i    (cmp_i[c]),
      .q_o    (cmp_sync[c])
    );
  end

  // A higher code raises the comparator's threshold, so at 0 V its output falls as the code rises.
  // The search works on the output with that sign taken out.
  assign above = ~cmp_sync;

  // Midpoint in quarter codes. Noise moves each trip code by about one code, so each trip code and the
  // code next to it are read once more: a trip one code early moves that trip half a code early, and no
  // trip at the trip code moves it half a code late. A midpoint still halfway between two codes goes to
  // the even one, so that the trims carry no bias either way.
  always_comb begin
    for (int c = 0; c < 9; c++) begin
      up_mid[c]     = 5'((6'(up_lo_q[c]) + 6'(up_hi_q[c])) >> 1);
      down_mid[c]   = 5'((6'(down_lo_q[c]) + 6'(down_hi_q[c])) >> 1);
      below_up[c]   = (up_hi_q[c] == 5'd0) ? 5'd0 : up_hi_q[c] - 5'd1;
      above_down[c] = (down_lo_q[c] == 5'd31) ? 5'd31 : down_lo_q[c] + 5'd1;
      quarters[c]   = 7'(up_hi_q[c]) + 7'(up_hi_q[c]) + 7'(down_lo_q[c]) + 7'(down_lo_q[c])
                      - 7'(below_q[c]) + 7'(up_held_q[c]) + 7'(above_q[c]) - 7'(down_held_q[c]);
      round_up[c]   = quarters[c][1] & (quarters[c][0] | quarters[c][2]);
      centre[c]     = quarters[c][6:2] + {4'd0, round_up[c]};
    end
  end

  // Lowest failing comparator among those being trimmed
  assign bad = out_of_range & checked_q;

  always_comb begin
    first_bad = 4'd0;
    for (int c = 8; c >= 0; c--) if (bad[c]) first_bad = 4'(c);
  end

  always_comb begin
    out_of_range = '0;
    unique case (state_q)
      RailLow, RailLowAgain: out_of_range = above;
      RailHigh:              out_of_range = ~above;
      Finish:   for (int c = 0; c < 9; c++) out_of_range[c] = (centre[c] == 5'd0) || (centre[c] == 5'd31);
      default:  out_of_range = '0;
    endcase
  end

  assign busy_o = (state_q != Idle);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      timer_q   <= '0;
      probe_q   <= '0;
      trim_o    <= {9{5'd16}};
      done_o    <= 1'b0;
      fail_o    <= 1'b0;
      index_o   <= '0;
    end else if (start_i) begin
      state_q   <= RailLow;
      timer_q   <= 4'(SettleClocks);
      trim_o    <= {9{5'd0}};
      done_o    <= 1'b0;
      fail_o    <= 1'b0;
      index_o   <= '0;
    end else if (state_q != Idle && timer_q != 4'd0) begin
      timer_q <= timer_q - 4'd1;
    end else begin
      timer_q <= 4'(SettleClocks);
      unique case (state_q)
        Idle: ;

        // Check that every trip lies inside the code range. The low rail is read twice
        // because a comparator that starts low can hold there inside its hysteresis.
        RailLow: begin
          if (|bad) begin
            state_q <= Idle;
            fail_o  <= 1'b1;
            index_o <= first_bad;
          end else begin
            state_q <= RailHigh;
            trim_o  <= {9{5'd31}};
          end
        end

        RailHigh: begin
          if (|bad) begin
            state_q <= Idle;
            fail_o  <= 1'b1;
            index_o <= first_bad;
          end else begin
            state_q <= RailLowAgain;
            trim_o  <= {9{5'd0}};
          end
        end

        RailLowAgain: begin
          if (|bad) begin
            state_q <= Idle;
            fail_o  <= 1'b1;
            index_o <= first_bad;
          end else begin
            state_q   <= UpProbe;
            trim_o    <= {9{5'd15}};
            probe_q   <= '0;
          end
        end

        // Find the lowest code that turns a low output high
        UpReset: begin
          state_q <= UpProbe;
          trim_o  <= up_mid;
        end

        UpProbe: begin
          probe_q <= probe_q + 3'd1;
          if (probe_q == 3'd4) begin
            state_q <= DownReset;
            probe_q <= '0;
            trim_o  <= {9{5'd31}};
          end else begin
            state_q <= UpReset;
            trim_o  <= {9{5'd0}};
          end
        end

        // Find the highest code that turns a high output low
        DownReset: begin
          state_q <= DownProbe;
          trim_o  <= down_mid;
        end

        DownProbe: begin
          probe_q <= probe_q + 3'd1;
          if (probe_q == 3'd4) begin
            state_q <= BelowReset;
            trim_o  <= {9{5'd0}};
          end else begin
            state_q <= DownReset;
            trim_o  <= {9{5'd31}};
          end
        end

        // Read the code below the trip that turns a high output low, then the trip code itself. An
        // output that fell one code early stays low there.
        BelowReset: begin
          state_q <= BelowProbe;
          trim_o  <= below_up;
        end

        BelowProbe: begin
          state_q <= UpAgain;
          trim_o  <= up_hi_q;
        end

        UpAgain: begin
          state_q   <= AboveReset;
          trim_o    <= {9{5'd31}};
        end

        // The same from the high rail for the trip that turns a low output high
        AboveReset: begin
          state_q <= AboveProbe;
          trim_o  <= above_down;
        end

        AboveProbe: begin
          state_q <= DownAgain;
          trim_o  <= down_lo_q;
        end

        DownAgain: begin
          state_q     <= Finish;
          timer_q     <= '0;
        end

        // Set the midpoint, never a rail code
        Finish: begin
          state_q <= Idle;
          trim_o  <= centre;
          if (|bad) begin
            fail_o  <= 1'b1;
            index_o <= first_bad;
          end else begin
            done_o  <= 1'b1;
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end


  // Search bounds and second reads, written before they are read, so they have no reset
  logic stepping;

  assign stepping = !start_i && state_q != Idle && timer_q == 4'd0;

  always_ff @(posedge clk_i) begin
    if (start_i) checked_q <= mask_i;
    if (stepping) begin
      unique case (state_q)
        RailLowAgain: begin
          up_lo_q   <= {9{5'd0}};
          up_hi_q   <= {9{5'd31}};
          down_lo_q <= {9{5'd0}};
          down_hi_q <= {9{5'd31}};
        end
        UpProbe: begin
          for (int c = 0; c < 9; c++) begin
            if (above[c]) up_hi_q[c] <= up_mid[c];
            else          up_lo_q[c] <= up_mid[c];
          end
        end
        DownProbe: begin
          for (int c = 0; c < 9; c++) begin
            if (above[c]) down_hi_q[c] <= down_mid[c];
            else          down_lo_q[c] <= down_mid[c];
          end
        end
        BelowProbe: below_q     <= above;
        UpAgain:    up_held_q   <= ~above;
        AboveProbe: above_q     <= ~above;
        DownAgain:  down_held_q <= above;
        default: ;
      endcase
    end
  end

endmodule
