module kalvex_logic
  import kalvex_pkg::*;
#(
  parameter int LANES       = 8,
  parameter int WORD        = 2 * LANES,
  parameter int ADDR_WIDTH  = 5,
  parameter int DATA_WIDTH  = 32,
  parameter int CTLE_WIDTH  = 3,
  parameter int CODE_WIDTH  = 6
) (
  input  logic                  ckdiv,
  input  logic                  rstb,
  input  logic [LANES-1:0]      dout,
  input  logic [LANES-1:0]      eout,

  input  logic [ADDR_WIDTH-1:0] bus_addr,
  input  logic [DATA_WIDTH-1:0] bus_wdata,
  input  logic                  bus_we,
  output logic [DATA_WIDTH-1:0] bus_rdata,
  output logic                  ckword,

  output logic [CTLE_WIDTH-1:0] ctle,
  output logic [CODE_WIDTH-1:0] tap1,
  output logic [CODE_WIDTH-1:0] tap2,
  output logic [CODE_WIDTH-1:0] trim_de,
  output logic [CODE_WIDTH-1:0] trim_ee,
  output logic [CODE_WIDTH-1:0] trim_do,
  output logic [CODE_WIDTH-1:0] trim_eo,
  output logic [CODE_WIDTH-1:0] thr,
  output logic                  thr_neg,
  output logic                  cal,
  output logic [3:0]            status,
  output logic [WORD-1:0]       pattern
);

  logic [1:0]            div_reset;
  logic [1:0]            word_reset;
  logic                  div_rst_n;
  logic                  word_rst_n;

  logic [WORD-1:0]       data_word;
  logic [WORD-1:0]       error_word;

  logic                  start, scan_start, prbs_clear, prbs_inject;
  logic [CTLE_WIDTH-1:0] ctle_code;
  logic                  prbs31, loopback;
  logic [DATA_WIDTH-1:0] bias_wait, cal_wait, cal_window, cal_timeout;
  logic [DATA_WIDTH-1:0] lms_step, lms_settle, adapt_timeout, scan_bits;
  logic [CODE_WIDTH-1:0] level_init;

  status_t               sequence_status;
  logic                  cal_request, cal_run, cal_done, adapt_init, adapt_run, ready;
  logic [3:0]            cal_flags;
  logic [CODE_WIDTH-1:0] trim [4];
  logic [CODE_WIDTH-1:0] tap1_code, tap2_code, level;
  logic                  adapt_settled;

  logic                  scan_active, scan_done, scan_negative;
  logic [CODE_WIDTH-1:0] scan_code, clean_pos, clean_neg, stop_pos, stop_neg;
  logic [2:0][15:0]      tally_pos, tally_neg;

  logic                  prbs_locked;
  logic [DATA_WIDTH-1:0] prbs_errors, prbs_bits;

  // resets, asserted with rstb and released on each clock in turn
  always_ff @(posedge ckdiv or negedge rstb) begin
    if (!rstb) div_reset <= '0;
    else       div_reset <= {div_reset[0], 1'b1};
  end
  assign div_rst_n = div_reset[1];

  always_ff @(posedge ckword or negedge div_rst_n) begin
    if (!div_rst_n) word_reset <= '0;
    else            word_reset <= {word_reset[0], 1'b1};
  end
  assign word_rst_n = word_reset[1];

  deser #(.LANES(LANES)) deser (
    .ckdiv, .rst_n(div_rst_n), .dout, .eout, .ckword, .data_word, .error_word
  );

  regs #(
    .ADDR_WIDTH(ADDR_WIDTH), .DATA_WIDTH(DATA_WIDTH), .CTLE_WIDTH(CTLE_WIDTH), .CODE_WIDTH(CODE_WIDTH)
  ) regs (
    .clk(ckword), .rst_n(word_rst_n),
    .addr(bus_addr), .wdata(bus_wdata), .we(bus_we), .rdata(bus_rdata),
    .start, .scan_start, .prbs_clear, .prbs_inject,
    .ctle(ctle_code), .prbs31, .loopback,
    .bias_wait, .cal_wait, .cal_window, .cal_timeout,
    .lms_step, .lms_settle, .adapt_timeout, .level_init, .scan_bits,
    .status(sequence_status), .scan_active, .scan_done, .prbs_locked, .cal_flags,
    .trim_de(trim[0]), .trim_ee(trim[1]), .trim_do(trim[2]), .trim_eo(trim[3]),
    .tap1(tap1_code), .tap2(tap2_code), .level,
    .clean_pos, .clean_neg, .stop_pos, .stop_neg, .tally_pos, .tally_neg,
    .prbs_errors, .prbs_bits
  );

  sequencer #(.COUNT_WIDTH(DATA_WIDTH)) sequencer (
    .clk(ckword), .rst_n(word_rst_n), .start,
    .bias_wait, .cal_wait, .cal_timeout, .adapt_timeout,
    .cal_done, .cal_range(cal_flags != '0), .adapt_settled,
    .cal(cal_request), .cal_run, .adapt_init, .adapt_run, .ready,
    .status(sequence_status)
  );

  offset_cal #(.WORD(WORD), .TRIM_WIDTH(CODE_WIDTH), .COUNT_WIDTH(DATA_WIDTH)) offset_cal (
    .clk(ckword), .rst_n(word_rst_n), .run(cal_run), .window(cal_window),
    .data_word, .error_word,
    .trim_de(trim[0]), .trim_ee(trim[1]), .trim_do(trim[2]), .trim_eo(trim[3]),
    .flags(cal_flags), .done(cal_done)
  );

  lms #(.WORD(WORD), .TAP_WIDTH(CODE_WIDTH), .COUNT_WIDTH(DATA_WIDTH)) lms (
    .clk(ckword), .rst_n(word_rst_n), .init(adapt_init), .run(adapt_run),
    .step(lms_step), .settle_window(lms_settle), .level_init,
    .data_word, .error_word,
    .tap1(tap1_code), .tap2(tap2_code), .level, .settled(adapt_settled)
  );

  margin_scan #(.WORD(WORD), .CODE_WIDTH(CODE_WIDTH), .COUNT_WIDTH(DATA_WIDTH)) margin_scan (
    .clk(ckword), .rst_n(word_rst_n), .start(scan_start), .abort(!ready), .bits_per_step(scan_bits),
    .data_word, .error_word,
    .active(scan_active), .done(scan_done), .code(scan_code), .negative(scan_negative),
    .clean_pos, .clean_neg, .stop_pos, .stop_neg, .tally_pos, .tally_neg
  );

  prbs #(.WORD(WORD), .COUNT_WIDTH(DATA_WIDTH)) prbs (
    .clk(ckword), .rst_n(word_rst_n), .prbs31, .loopback,
    .clear(prbs_clear), .inject(prbs_inject), .data_word,
    .pattern, .locked(prbs_locked), .errors(prbs_errors), .bits(prbs_bits)
  );

  // Codes to the analog blocks come straight from flops, so no decode glitch
  // reaches a DAC. Taps and threshold sit at zero while cal is set.
  always_ff @(posedge ckword or negedge word_rst_n) begin
    if (!word_rst_n) begin
      ctle    <= '0;
      tap1    <= '0;
      tap2    <= '0;
      trim_de <= '0;
      trim_ee <= '0;
      trim_do <= '0;
      trim_eo <= '0;
      thr     <= '0;
      thr_neg <= 1'b0;
      cal     <= 1'b0;
      status  <= STATUS_IDLE;
    end else begin
      ctle    <= ctle_code;
      tap1    <= cal_request ? '0 : tap1_code;
      tap2    <= cal_request ? '0 : tap2_code;
      trim_de <= trim[0];
      trim_ee <= trim[1];
      trim_do <= trim[2];
      trim_eo <= trim[3];
      thr     <= scan_active ? scan_code : cal_request ? '0 : level;
      thr_neg <= scan_active && scan_negative;
      cal     <= cal_request;
      status  <= sequence_status;
    end
  end

endmodule
