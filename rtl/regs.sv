// Slice register block
`timescale 1ps/1fs

module regs
  import slice_pkg::*;
(
  input  logic             clk_i,
  input  logic             rst_ni,

  // Bus
  input  logic             bus_we_i,
  input  logic             bus_re_i,
  input  logic [5:0]       bus_addr_i,
  input  logic [15:0]      bus_wdata_i,
  output logic [15:0]      bus_rdata_o,

  // Control
  output logic             start_o,
  output logic             clear_o,
  output logic             prbs31_o,
  output logic             tx_idle_o,
  output logic             track_hold_o,
  output logic             polarity_override_o,

  // Settings, loaded from training while it runs
  input  logic             train_busy_i,
  input  logic             train_tx_idle_i,
  input  logic             train_track_hold_i,
  input  logic [3:0]       train_tx_level_i,
  input  logic [3:0]       train_clk_level_i,
  input  logic [4:0]       train_pi_code_i,
  input  logic [8:0][4:0]  train_trim_i,
  input  logic [7:0][3:0]  train_slip_i,
  input  logic [7:0][1:0]  train_delay_i,
  input  logic [7:0]       train_polarity_i,
  output logic [3:0]       tx_level_o,
  output logic [3:0]       clk_level_o,
  output logic [4:0]       pi_code_o,
  output logic [8:0][4:0]  trim_o,
  output logic [7:0][3:0]  slip_o,
  output logic [7:0][1:0]  delay_o,
  output logic [7:0]       polarity_o,

  // Results, with the last shmoo row held by training
  input  logic [15:0]      status_i,
  input  logic [15:0]      clocks_i,
  input  logic [7:0][15:0] errors_i,
  input  logic [15:0]      words_i,
  input  logic             shmoo_we_i,
  input  logic             shmoo_centre_i,
  input  logic [3:0]       shmoo_level_i,
  input  logic [27:0]      shmoo_row_i
);

  logic [3:0]  ctrl_q;
  logic [2:0]  lane;
  logic        write_trim, write_slip, read_low;
  logic        unused_wdata;

  assign unused_wdata = ^{bus_wdata_i[15:9], bus_wdata_i[7:6]};

  assign prbs31_o            = ctrl_q[0];
  assign tx_idle_o           = ctrl_q[1];
  assign track_hold_o        = ctrl_q[2];
  assign polarity_override_o = ctrl_q[3];

  assign lane       = bus_addr_i[2:0];
  assign write_trim = bus_we_i && (bus_addr_i[5:3] == AddrTrimData[5:3]);
  assign write_slip = bus_we_i && (bus_addr_i[5:3] == AddrSlip[5:3]);
  assign read_low   = bus_re_i && (bus_addr_i == AddrShmooLow);

  // Control, with idle and hold taken from training while it runs
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q  <= 4'b0110;
      start_o <= 1'b0;
      clear_o <= 1'b0;
    end else begin
      start_o <= bus_we_i && (bus_addr_i == AddrCtrl) && bus_wdata_i[0];
      clear_o <= bus_we_i && (bus_addr_i == AddrCtrl) && bus_wdata_i[5];
      if (train_busy_i) begin
        ctrl_q[1] <= train_tx_idle_i;
        ctrl_q[2] <= train_track_hold_i;
      end else if (bus_we_i && bus_addr_i == AddrCtrl) begin
        ctrl_q <= bus_wdata_i[4:1];
      end
    end
  end

  // Trained settings follow training while it runs and the bus otherwise
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tx_level_o  <= '0;
      clk_level_o <= '0;
      pi_code_o   <= '0;
      trim_o      <= {9{5'd16}};
      slip_o      <= '0;
      delay_o     <= '0;
      polarity_o  <= '0;
    end else if (train_busy_i) begin
      tx_level_o  <= train_tx_level_i;
      clk_level_o <= train_clk_level_i;
      pi_code_o   <= train_pi_code_i;
      trim_o      <= train_trim_i;
      slip_o      <= train_slip_i;
      delay_o     <= train_delay_i;
      polarity_o  <= train_polarity_i;
    end else begin
      if (bus_we_i && bus_addr_i == AddrTxLevel)  tx_level_o  <= bus_wdata_i[3:0];
      if (bus_we_i && bus_addr_i == AddrClkLevel) clk_level_o <= bus_wdata_i[3:0];
      if (bus_we_i && bus_addr_i == AddrPiCode)   pi_code_o   <= bus_wdata_i[4:0];
      if (bus_we_i && bus_addr_i == AddrTrimClk)  trim_o[8]   <= bus_wdata_i[4:0];
      if (write_trim) trim_o[lane] <= bus_wdata_i[4:0];
      if (write_slip) begin
        slip_o[lane]     <= bus_wdata_i[3:0];
        delay_o[lane]    <= bus_wdata_i[5:4];
        polarity_o[lane] <= bus_wdata_i[8];
      end
    end
  end

  // Shmoo rows as training records them, counted since the start, and the levels tried
  logic [4:0]  rows_q;
  logic        centre_q, held_q;
  logic [15:0] tried_q, high_q, high_now;

  assign high_now = (rows_q != 5'd0) ? {shmoo_level_i, shmoo_row_i[27:16]} : 16'd0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rows_q   <= '0;
      centre_q <= 1'b0;
      held_q   <= 1'b0;
      tried_q  <= '0;
    end else if (start_o) begin
      rows_q   <= '0;
      centre_q <= 1'b0;
      held_q   <= 1'b0;
      tried_q  <= '0;
    end else begin
      if (shmoo_we_i) begin
        if (rows_q != 5'd31) rows_q <= rows_q + 5'd1;
        centre_q <= shmoo_centre_i;
        if (!shmoo_centre_i) tried_q[shmoo_level_i] <= 1'b1;
      end
      if (read_low) held_q <= 1'b1;
    end
  end

  // Reading the low half of a row holds its high half and level, so the two halves always match
  always_ff @(posedge clk_i) begin
    if (read_low) high_q <= high_now;
  end

  // Read data, registered
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bus_rdata_o <= '0;
    end else if (bus_re_i) begin
      unique casez (bus_addr_i)
        AddrCtrl:                     bus_rdata_o <= {11'd0, ctrl_q, 1'b0};
        AddrTxLevel:                  bus_rdata_o <= {12'd0, tx_level_o};
        AddrClkLevel:                 bus_rdata_o <= {12'd0, clk_level_o};
        AddrPiCode:                   bus_rdata_o <= {11'd0, pi_code_o};
        AddrTrimClk:                  bus_rdata_o <= {11'd0, trim_o[8]};
        AddrStatus:                   bus_rdata_o <= status_i;
        AddrClocks:                   bus_rdata_o <= clocks_i;
        AddrShmooCount:               bus_rdata_o <= {centre_q, 10'd0, rows_q};
        {AddrTrimData[5:3], 3'b???}:  bus_rdata_o <= {11'd0, trim_o[lane]};
        {AddrSlip[5:3], 3'b???}:      bus_rdata_o <= {7'd0, polarity_o[lane], 2'd0, delay_o[lane], slip_o[lane]};
        AddrShmooLow:                 bus_rdata_o <= (rows_q != 5'd0) ? shmoo_row_i[15:0] : 16'd0;
        AddrShmooHigh:                bus_rdata_o <= held_q ? high_q : 16'd0;
        AddrShmooTried:               bus_rdata_o <= tried_q;
        {AddrErrors[5:3], 3'b???}:    bus_rdata_o <= errors_i[lane];
        {AddrWords[5:3], 3'b???}:     bus_rdata_o <= words_i;
        default:                      bus_rdata_o <= '0;
      endcase
    end
  end

endmodule
