  // MODE TIMING
  localparam int BLANK_NORMAL = 4;
  localparam int BLANK_LP = 12;
  localparam int BLANK_PD_LP = 5;
  localparam int PERIOD_NORMAL = 2;
  localparam int PERIOD_LP = 7;
  localparam int IDLE_NORMAL = 32;
  localparam int IDLE_LP = 128;
  localparam int BURST_MAX = 16;
