// Slice register map and status codes
`timescale 1ps/1fs

package slice_pkg;

  // Register addresses
  localparam logic [5:0] AddrCtrl       = 6'h00;
  localparam logic [5:0] AddrTxLevel    = 6'h01;
  localparam logic [5:0] AddrClkLevel   = 6'h02;
  localparam logic [5:0] AddrPiCode     = 6'h03;
  localparam logic [5:0] AddrTrimClk    = 6'h04;
  localparam logic [5:0] AddrStatus     = 6'h05;
  localparam logic [5:0] AddrClocks     = 6'h06;
  localparam logic [5:0] AddrShmooCount = 6'h07;
  localparam logic [5:0] AddrTrimData   = 6'h08;
  localparam logic [5:0] AddrSlip       = 6'h10;
  localparam logic [5:0] AddrShmooLow   = 6'h18;
  localparam logic [5:0] AddrShmooHigh  = 6'h19;
  localparam logic [5:0] AddrShmooTried = 6'h1a;
  localparam logic [5:0] AddrErrors     = 6'h20;
  localparam logic [5:0] AddrWords      = 6'h28;

  // Training steps, in the order they run
  localparam logic [2:0] StepTrim    = 3'd1;
  localparam logic [2:0] StepClock   = 3'd2;
  localparam logic [2:0] StepRetrim  = 3'd3;
  localparam logic [2:0] StepData    = 3'd4;
  localparam logic [2:0] StepCentre  = 3'd5;
  localparam logic [2:0] StepFraming = 3'd6;

  // Causes of a failed training
  localparam logic [2:0] CauseRange   = 3'd1;
  localparam logic [2:0] CauseTimeout = 3'd2;
  localparam logic [2:0] CauseNoClock = 3'd3;
  localparam logic [2:0] CauseNoWords = 3'd4;
  localparam logic [2:0] CauseNoLevel = 3'd5;
  localparam logic [2:0] CauseFraming = 3'd6;
  localparam logic [2:0] CauseStuck   = 3'd7;

  // Word clocks allowed in each step, and in all
  localparam int TrimLimit    = 240;
  localparam int ClockLimit   = 720;
  localparam int RetrimLimit  = 240;
  localparam int DataLimit    = 1500;
  localparam int CentreLimit  = 700;
  localparam int FramingLimit = 100;
  localparam int TrainLimit   = 4000;

  // Word clocks of one data level, which the step's limit is sized on: 14 closed levels and an accepted one
  localparam int ClosedLevelClocks = 70;
  localparam int OpenLevelClocks   = 260;

  function automatic int step_limit(input logic [2:0] step);
    unique case (step)
      StepTrim:    return TrimLimit;
      StepClock:   return ClockLimit;
      StepRetrim:  return RetrimLimit;
      StepData:    return DataLimit;
      StepCentre:  return CentreLimit;
      StepFraming: return FramingLimit;
      default:     return 4095;
    endcase
  endfunction

  localparam int StepsLimit = TrimLimit + ClockLimit + RetrimLimit + DataLimit + CentreLimit + FramingLimit;

endpackage
