package rx_pkg;

  // training defaults
  localparam int unsigned SETTLE_DEFAULT         = 200;
  localparam int unsigned IDLE_WAIT_DEFAULT      = 256;
  localparam int unsigned IDLE_WAIT_MIN          = 200;
  localparam int unsigned H1_INIT_DEFAULT        = 8;
  localparam int unsigned ITERATIONS_DEFAULT     = 64;
  localparam int unsigned ITERATIONS_MIN         = 32;
  localparam int unsigned CAL_TIMEOUT_DEFAULT    = 1000;
  localparam int unsigned LOCK_TIMEOUT_DEFAULT   = 2000;
  localparam int unsigned ADAPT_TIMEOUT_DEFAULT  = 8000;
  localparam int unsigned VERIFY_TIMEOUT_DEFAULT = 2064;

  // fixed windows, in clk200 cycles
  localparam int unsigned FLUSH_CYCLES         = 16;
  localparam int unsigned OBSERVE_CYCLES       = 8;
  localparam int unsigned SHIFT_OBSERVE_CYCLES = 32;
  localparam int unsigned VERIFY_CYCLES        = 2048;
  localparam int unsigned AVERAGE_COUNT        = 32;
  localparam int unsigned LOCK_BITS            = 64;
  localparam int unsigned QUIET_OFFSET         = 8;
  localparam int unsigned QUIET_AGREE          = 31;
  localparam int unsigned SHIFT_MARGIN         = 8;

  // register addresses
  localparam logic [7:0] ADDR_CTRL           = 8'h00;
  localparam logic [7:0] ADDR_STATUS         = 8'h04;
  localparam logic [7:0] ADDR_TRIM           = 8'h08;
  localparam logic [7:0] ADDR_CODES          = 8'h0C;
  localparam logic [7:0] ADDR_MANUAL_CODES   = 8'h10;
  localparam logic [7:0] ADDR_MANUAL_CTRL    = 8'h14;
  localparam logic [7:0] ADDR_LEVEL_EVEN     = 8'h18;
  localparam logic [7:0] ADDR_LEVEL_ODD      = 8'h1C;
  localparam logic [7:0] ADDR_H1             = 8'h20;
  localparam logic [7:0] ADDR_CHECK_CTRL     = 8'h24;
  localparam logic [7:0] ADDR_CHECK_ERRORS   = 8'h28;
  localparam logic [7:0] ADDR_TRAIN_CYCLES   = 8'h2C;
  localparam logic [7:0] ADDR_SETTLE         = 8'h30;
  localparam logic [7:0] ADDR_IDLE_WAIT      = 8'h34;
  localparam logic [7:0] ADDR_H1_INIT        = 8'h38;
  localparam logic [7:0] ADDR_ITERATIONS     = 8'h40;
  localparam logic [7:0] ADDR_CAL_TIMEOUT    = 8'h44;
  localparam logic [7:0] ADDR_LOCK_TIMEOUT   = 8'h48;
  localparam logic [7:0] ADDR_ADAPT_TIMEOUT  = 8'h4C;
  localparam logic [7:0] ADDR_VERIFY_TIMEOUT = 8'h50;

  // status codes
  localparam logic [3:0] STATUS_NONE           = 4'd0;
  localparam logic [3:0] STATUS_CAL_RANGE      = 4'd1;
  localparam logic [3:0] STATUS_CAL_NOT_QUIET  = 4'd2;
  localparam logic [3:0] STATUS_CAL_TIMEOUT    = 4'd3;
  localparam logic [3:0] STATUS_LOCK_TIMEOUT   = 4'd4;
  localparam logic [3:0] STATUS_ADAPT_RANGE    = 4'd5;
  localparam logic [3:0] STATUS_ADAPT_TIMEOUT  = 4'd6;
  localparam logic [3:0] STATUS_VERIFY_ERRORS  = 4'd7;
  localparam logic [3:0] STATUS_VERIFY_TIMEOUT = 4'd8;
  localparam logic [3:0] STATUS_ABORTED        = 4'd9;

  typedef enum logic [3:0] {
    STATE_IDLE         = 4'd0,
    STATE_SETTLE       = 4'd1,
    STATE_IDLE_WAIT    = 4'd2,
    STATE_CAL_SEARCH   = 4'd3,
    STATE_CAL_QUIET_HI = 4'd4,
    STATE_CAL_QUIET_LO = 4'd5,
    STATE_RELEASE      = 4'd6,
    STATE_LOCK         = 4'd7,
    STATE_ACQUIRE      = 4'd8,
    STATE_TRACK        = 4'd9,
    STATE_H1           = 4'd10,
    STATE_THRESHOLDS   = 4'd11,
    STATE_VERIFY       = 4'd12,
    STATE_DONE         = 4'd13,
    STATE_FAIL         = 4'd14,
    STATE_SHIFT        = 4'd15
  } state_t;

endpackage
