module regs
  import kalvex_pkg::*;
#(
  parameter int ADDR_WIDTH = 5,
  parameter int DATA_WIDTH = 32,
  parameter int CTLE_WIDTH = 3,
  parameter int CODE_WIDTH = 6,
  parameter int TALLY_WIDTH = 16,
  parameter int BITS_WIDTH = 48
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  out_rst_n,

  // bus
  input  logic [ADDR_WIDTH-1:0] addr,
  /* verilator lint_off UNUSEDSIGNAL */
  // no setting is wider than 24 bits, so the top byte is never written
  input  logic [DATA_WIDTH-1:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                  we,
  output logic [DATA_WIDTH-1:0] rdata,

  // commands, one clock each
  output logic                  start,
  output logic                  scan_start,
  output logic                  prbs_clear,
  output logic                  prbs_inject,
  output logic                  prbs_reseed,

  // settings
  output logic [CTLE_WIDTH-1:0] ctle,
  output logic                  prbs31,
  output logic                  loopback,
  output logic [WAIT_WIDTH-1:0]   bias_wait,
  output logic [WAIT_WIDTH-1:0]   cal_wait,
  output logic [WINDOW_WIDTH-1:0] cal_window,
  output logic [WAIT_WIDTH-1:0]   cal_timeout,
  output logic [STEP_WIDTH-1:0]   lms_step,
  output logic [WINDOW_WIDTH-1:0] lms_settle,
  output logic [WAIT_WIDTH-1:0]   adapt_timeout,
  output logic [CODE_WIDTH-1:0]   level_init,
  output logic [SCAN_WIDTH-1:0]   scan_bits,
  output logic [CODE_WIDTH:0]     tap2_init,

  // results
  input  status_t               status,
  input  logic                  scan_active,
  input  logic                  scan_done,
  input  logic                  prbs_locked,
  input  logic                  prbs_lock_lost,
  input  logic                  input_dead,
  input  logic [3:0]            cal_flags,
  input  logic [CODE_WIDTH-1:0] trim_de,
  input  logic [CODE_WIDTH-1:0] trim_ee,
  input  logic [CODE_WIDTH-1:0] trim_do,
  input  logic [CODE_WIDTH-1:0] trim_eo,
  input  logic [CODE_WIDTH-1:0] tap1,
  input  logic [CODE_WIDTH-1:0] tap2,
  input  logic                  tap2_neg,
  input  logic [CODE_WIDTH-1:0] level,
  input  logic [CODE_WIDTH-1:0] clean_pos,
  input  logic [CODE_WIDTH-1:0] clean_neg,
  input  logic [CODE_WIDTH-1:0] stop_pos,
  input  logic [CODE_WIDTH-1:0] stop_neg,
  input  logic [2:0][TALLY_WIDTH-1:0] tally_pos,
  input  logic [2:0][TALLY_WIDTH-1:0] tally_neg,
  input  logic [DATA_WIDTH-1:0] prbs_errors,
  input  logic [BITS_WIDTH-1:0] prbs_bits
);

  logic [DATA_WIDTH-1:0] read_value;
  logic [BITS_WIDTH-1:0] bits_read;

  // writes
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      start         <= 1'b0;
      scan_start    <= 1'b0;
      prbs_clear    <= 1'b0;
      prbs_inject   <= 1'b0;
      prbs_reseed   <= 1'b0;
      ctle          <= '0;
      prbs31        <= 1'b0;
      loopback      <= 1'b0;
      bias_wait     <= WAIT_WIDTH'(BIAS_WAIT_RESET);
      cal_wait      <= WAIT_WIDTH'(CAL_WAIT_RESET);
      cal_window    <= WINDOW_WIDTH'(CAL_WINDOW_RESET);
      cal_timeout   <= WAIT_WIDTH'(CAL_TIMEOUT_RESET);
      lms_step      <= STEP_WIDTH'(LMS_STEP_RESET);
      lms_settle    <= WINDOW_WIDTH'(LMS_SETTLE_RESET);
      adapt_timeout <= WAIT_WIDTH'(ADAPT_TIMEOUT_RESET);
      level_init    <= CODE_WIDTH'(LEVEL_INIT_RESET);
      scan_bits     <= SCAN_WIDTH'(SCAN_BITS_RESET);
      tap2_init     <= (CODE_WIDTH + 1)'(TAP2_INIT_RESET);
    end else begin
      start       <= 1'b0;
      scan_start  <= 1'b0;
      prbs_clear  <= 1'b0;
      prbs_inject <= 1'b0;
      prbs_reseed <= 1'b0;
      if (we) begin
        case (32'(addr))
          REG_COMMAND: begin
            start       <= wdata[0];
            scan_start  <= wdata[1];
            prbs_clear  <= wdata[2];
            prbs_inject <= wdata[3];
          end
          REG_CTLE:          ctle          <= wdata[CTLE_WIDTH-1:0];
          REG_PRBS_CONTROL: begin
            prbs31      <= wdata[0];
            loopback    <= wdata[1];
            prbs_reseed <= 1'b1;
          end
          REG_BIAS_WAIT:     bias_wait     <= wdata[WAIT_WIDTH-1:0];
          REG_CAL_WAIT:      cal_wait      <= wdata[WAIT_WIDTH-1:0];
          REG_CAL_WINDOW:    cal_window    <= wdata[WINDOW_WIDTH-1:0];
          REG_CAL_TIMEOUT:   cal_timeout   <= wdata[WAIT_WIDTH-1:0];
          REG_LMS_STEP:      lms_step      <= wdata[STEP_WIDTH-1:0];
          REG_LMS_SETTLE:    lms_settle    <= wdata[WINDOW_WIDTH-1:0];
          REG_ADAPT_TIMEOUT: adapt_timeout <= wdata[WAIT_WIDTH-1:0];
          REG_LEVEL_INIT:    level_init    <= wdata[CODE_WIDTH-1:0];
          REG_SCAN_BITS:     scan_bits     <= wdata[SCAN_WIDTH-1:0];
          REG_TAP2_INIT:     tap2_init     <= wdata[CODE_WIDTH:0];
          default: ;
        endcase
      end
    end
  end

  // reads
  always_comb begin
    read_value = '0;
    case (32'(addr))
      REG_CTLE:          read_value = DATA_WIDTH'(ctle);
      REG_PRBS_CONTROL:  read_value = DATA_WIDTH'({loopback, prbs31});
      REG_BIAS_WAIT:     read_value = DATA_WIDTH'(bias_wait);
      REG_CAL_WAIT:      read_value = DATA_WIDTH'(cal_wait);
      REG_CAL_WINDOW:    read_value = DATA_WIDTH'(cal_window);
      REG_CAL_TIMEOUT:   read_value = DATA_WIDTH'(cal_timeout);
      REG_LMS_STEP:      read_value = DATA_WIDTH'(lms_step);
      REG_LMS_SETTLE:    read_value = DATA_WIDTH'(lms_settle);
      REG_ADAPT_TIMEOUT: read_value = DATA_WIDTH'(adapt_timeout);
      REG_LEVEL_INIT:    read_value = DATA_WIDTH'(level_init);
      REG_SCAN_BITS:     read_value = DATA_WIDTH'(scan_bits);
      REG_TAP2_INIT:     read_value = DATA_WIDTH'(tap2_init);
      REG_STATUS:        read_value = DATA_WIDTH'({input_dead, prbs_lock_lost, &level, prbs_locked,
                                                   scan_done, scan_active, status == STATUS_READY, status});
      REG_CAL_FLAGS:     read_value = DATA_WIDTH'(cal_flags);
      REG_TRIMS:         read_value = DATA_WIDTH'({trim_eo, trim_do, trim_ee, trim_de});
      REG_TAPS:          read_value = DATA_WIDTH'({tap2_neg, level, tap2, tap1});
      REG_SCAN_RESULT:   read_value = DATA_WIDTH'({stop_neg, stop_pos, clean_neg, clean_pos});
      REG_PRBS_ERRORS:   read_value = prbs_errors;
      REG_PRBS_BITS:     read_value = bits_read[DATA_WIDTH-1:0];
      REG_PRBS_BITS_HIGH: read_value = DATA_WIDTH'(bits_read[BITS_WIDTH-1:DATA_WIDTH]);
      REG_SCAN_MISSES_POS:  read_value = DATA_WIDTH'({tally_pos[1], tally_pos[0]});
      REG_SCAN_MISSES_NEG:  read_value = DATA_WIDTH'({tally_neg[1], tally_neg[0]});
      REG_SCAN_MISSES_LAST: read_value = DATA_WIDTH'({tally_neg[2], tally_pos[2]});
      default: ;
    endcase
  end

  // the bus leaves the block, so it is cleared without a clock
  always_ff @(posedge clk or negedge out_rst_n) begin
    if (!out_rst_n) rdata <= '0;
    else            rdata <= read_value;
  end

  // The bit count is copied in every word that the bus addresses the error
  // count, so a read of the errors and then of the bits gives one instant.
  always_ff @(posedge clk) begin
    if (!rst_n || prbs_clear)                 bits_read <= '0;
    else if (32'(addr) == REG_PRBS_ERRORS)    bits_read <= prbs_bits;
  end

endmodule
