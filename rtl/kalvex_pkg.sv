package kalvex_pkg;

  typedef enum logic [3:0] {
    STATUS_IDLE          = 4'd0,
    STATUS_BIAS_WAIT     = 4'd1,
    STATUS_CAL_SETTLE    = 4'd2,
    STATUS_CAL_SEARCH    = 4'd3,
    STATUS_CAL_RELEASE   = 4'd4,
    STATUS_ADAPT         = 4'd5,
    STATUS_READY         = 4'd6,
    STATUS_CAL_TIMEOUT   = 4'd9,
    STATUS_CAL_RANGE     = 4'd10,
    STATUS_ADAPT_TIMEOUT = 4'd11
  } status_t;

  // register addresses
  localparam int unsigned REG_COMMAND       = 'h00;
  localparam int unsigned REG_CTLE          = 'h01;
  localparam int unsigned REG_PRBS_CONTROL  = 'h02;
  localparam int unsigned REG_BIAS_WAIT     = 'h03;
  localparam int unsigned REG_CAL_WAIT      = 'h04;
  localparam int unsigned REG_CAL_WINDOW    = 'h05;
  localparam int unsigned REG_CAL_TIMEOUT   = 'h06;
  localparam int unsigned REG_LMS_STEP      = 'h07;
  localparam int unsigned REG_LMS_SETTLE    = 'h08;
  localparam int unsigned REG_ADAPT_TIMEOUT = 'h09;
  localparam int unsigned REG_LEVEL_INIT    = 'h0a;
  localparam int unsigned REG_SCAN_BITS     = 'h0b;
  localparam int unsigned REG_TAP2_INIT     = 'h0c;
  localparam int unsigned REG_STATUS        = 'h10;
  localparam int unsigned REG_CAL_FLAGS     = 'h11;
  localparam int unsigned REG_TRIMS         = 'h12;
  localparam int unsigned REG_TAPS          = 'h13;
  localparam int unsigned REG_SCAN_RESULT   = 'h14;
  localparam int unsigned REG_PRBS_ERRORS   = 'h15;
  localparam int unsigned REG_PRBS_BITS     = 'h16;
  localparam int unsigned REG_SCAN_MISSES_POS  = 'h17;
  localparam int unsigned REG_SCAN_MISSES_NEG  = 'h18;
  localparam int unsigned REG_SCAN_MISSES_LAST = 'h19;
  localparam int unsigned REG_PRBS_BITS_HIGH   = 'h1a;

  // setting widths, each the least that holds its largest useful value
  localparam int WAIT_WIDTH   = 24;
  localparam int WINDOW_WIDTH = 16;
  localparam int STEP_WIDTH   = 20;
  localparam int SCAN_WIDTH   = 24;
  localparam int PRBS_BITS_WIDTH = 48;

  // the shortest window that a loop accepts, in words
  localparam int WINDOW_MIN   = 16;

  // reset values, in word clocks unless named otherwise
  localparam int unsigned BIAS_WAIT_RESET     = 7813;
  localparam int unsigned CAL_WAIT_RESET      = 1406250;
  localparam int unsigned CAL_WINDOW_RESET    = 256;
  localparam int unsigned CAL_TIMEOUT_RESET   = 65536;
  localparam int unsigned LMS_STEP_RESET      = 64;
  localparam int unsigned LMS_SETTLE_RESET    = 4096;
  localparam int unsigned ADAPT_TIMEOUT_RESET = 1048576;
  localparam int unsigned LEVEL_INIT_RESET    = 16;
  localparam int unsigned SCAN_BITS_RESET     = 100000;
  localparam int unsigned TAP2_INIT_RESET     = 0;

endpackage
