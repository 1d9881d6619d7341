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
  output logic                  tap2_neg,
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
  logic                  word_clear_n;
  logic                  word_en;
  logic [6:0]            word_clock;

  logic [WORD-1:0]       data_word;
  logic [WORD-1:0]       error_word;

  logic                  start, scan_start, prbs_clear, prbs_inject, prbs_reseed;
  logic [CTLE_WIDTH-1:0] ctle_code;
  logic                  prbs31, loopback;
  logic [WAIT_WIDTH-1:0]   bias_wait, cal_wait, cal_timeout, adapt_timeout;
  logic [WINDOW_WIDTH-1:0] cal_window, lms_settle;
  logic [STEP_WIDTH-1:0]   lms_step;
  logic [SCAN_WIDTH-1:0]   scan_bits;
  logic [CODE_WIDTH-1:0] level_init;
  logic [CODE_WIDTH:0]   tap2_init;

  status_t               sequence_status;
  logic                  cal_request, cal_run, cal_done, adapt_init, adapt_run, ready;
  logic [3:0]            cal_flags;
  logic [CODE_WIDTH-1:0] trim [4];
  logic [CODE_WIDTH-1:0] tap1_code, tap2_code, level;
  logic                  tap2_code_neg;
  logic                  adapt_settled, input_dead;

  logic                  scan_active, scan_done, scan_negative;
  logic [CODE_WIDTH-1:0] scan_code, clean_pos, clean_neg, stop_pos, stop_neg;
  logic [2:0][15:0]      tally_pos, tally_neg;

  logic                  prbs_locked, prbs_lock_lost;
  logic [DATA_WIDTH-1:0] prbs_errors;
  logic [PRBS_BITS_WIDTH-1:0] prbs_bits;

  // Every flop runs on ckdiv or a gated copy of it. The word logic loads only
  // on the edges that raise ckword, so its paths have two ckdiv periods.

  // resets, asserted with rstb and released first on ckdiv, then on word_en
  always_ff @(posedge ckdiv or negedge rstb) begin
    if (!rstb) div_reset <= '0;
    else       div_reset <= {div_reset[0], 1'b1};
  end
  assign div_rst_n = div_reset[1];

  // Each module runs on its own gated copy of ckdiv, which pulses only on the
  // edges that raise ckword. The gates keep word_en out of the data paths,
  // where synthesis would otherwise fold it into long adder and compare chains
  // with a single ckdiv period to settle.
  for (genvar index = 0; index < 7; index++) begin : gates
    clock_gate gate (.clk(ckdiv), .enable(word_en), .gated(word_clock[index]));
  end

  // The sequencer and the outputs take the word reset asynchronously, the
  // rest synchronously from a copy of the second stage.
  always_ff @(posedge ckdiv or negedge div_rst_n) begin
    if (!div_rst_n) begin
      word_reset   <= '0;
      word_clear_n <= 1'b0;
    end else if (word_en) begin
      word_reset   <= {word_reset[0], 1'b1};
      word_clear_n <= word_reset[0];
    end
  end
  assign word_rst_n = word_reset[1];

  deser #(.LANES(LANES)) deser (
    .ckdiv, .rst_n(div_rst_n), .dout, .eout, .ckword, .word_en, .data_word, .error_word
  );

  regs #(
    .ADDR_WIDTH(ADDR_WIDTH), .DATA_WIDTH(DATA_WIDTH), .CTLE_WIDTH(CTLE_WIDTH), .CODE_WIDTH(CODE_WIDTH),
    .BITS_WIDTH(PRBS_BITS_WIDTH)
  ) regs (
    .clk(word_clock[0]), .rst_n(word_clear_n), .out_rst_n(word_rst_n),
    .addr(bus_addr), .wdata(bus_wdata), .we(bus_we), .rdata(bus_rdata),
    .start, .scan_start, .prbs_clear, .prbs_inject, .prbs_reseed,
    .ctle(ctle_code), .prbs31, .loopback,
    .bias_wait, .cal_wait, .cal_window, .cal_timeout,
    .lms_step, .lms_settle, .adapt_timeout, .level_init, .scan_bits, .tap2_init,
    .status(sequence_status), .scan_active, .scan_done, .prbs_locked, .prbs_lock_lost, .input_dead,
    .cal_flags,
    .trim_de(trim[0]), .trim_ee(trim[1]), .trim_do(trim[2]), .trim_eo(trim[3]),
    .tap1(tap1_code), .tap2(tap2_code), .tap2_neg(tap2_code_neg), .level,
    .clean_pos, .clean_neg, .stop_pos, .stop_neg, .tally_pos, .tally_neg,
    .prbs_errors, .prbs_bits
  );

  sequencer sequencer (
    .clk(word_clock[1]), .rst_n(word_rst_n), .start,
    .bias_wait, .cal_wait, .cal_timeout, .adapt_timeout,
    .cal_done, .cal_range(cal_flags != '0), .adapt_settled,
    .cal(cal_request), .cal_run, .adapt_init, .adapt_run, .ready,
    .status(sequence_status)
  );

  offset_cal #(.WORD(WORD), .TRIM_WIDTH(CODE_WIDTH)) offset_cal (
    .clk(word_clock[2]), .rst_n(word_clear_n), .run(cal_run), .window(cal_window),
    .data_word, .error_word,
    .trim_de(trim[0]), .trim_ee(trim[1]), .trim_do(trim[2]), .trim_eo(trim[3]),
    .flags(cal_flags), .done(cal_done)
  );

  lms #(.WORD(WORD), .TAP_WIDTH(CODE_WIDTH)) lms (
    .clk(word_clock[3]), .rst_n(word_clear_n), .init(adapt_init), .run(adapt_run),
    .step(lms_step), .settle_window(lms_settle), .level_init, .tap2_init,
    .data_word, .error_word,
    .tap1(tap1_code), .tap2(tap2_code), .tap2_neg(tap2_code_neg), .level, .settled(adapt_settled), .dead(input_dead)
  );

  margin_scan #(.WORD(WORD), .CODE_WIDTH(CODE_WIDTH)) margin_scan (
    .clk(word_clock[4]), .rst_n(word_clear_n), .start(scan_start), .abort(!ready),
    .bits_per_step(scan_bits), .data_word, .error_word,
    .active(scan_active), .done(scan_done), .code(scan_code), .negative(scan_negative),
    .clean_pos, .clean_neg, .stop_pos, .stop_neg, .tally_pos, .tally_neg
  );

  prbs #(.WORD(WORD), .COUNT_WIDTH(DATA_WIDTH), .BITS_WIDTH(PRBS_BITS_WIDTH)) prbs (
    .clk(word_clock[5]), .rst_n(word_clear_n), .out_rst_n(word_rst_n), .prbs31, .loopback,
    .clear(prbs_clear), .reseed(prbs_reseed), .inject(prbs_inject), .data_word,
    .pattern, .locked(prbs_locked), .lock_lost(prbs_lock_lost), .errors(prbs_errors), .bits(prbs_bits)
  );

  // Codes to the analog blocks come straight from flops, so no decode glitch
  // reaches a DAC. Taps and threshold sit at zero while cal is set.
  always_ff @(posedge word_clock[6] or negedge word_rst_n) begin
    if (!word_rst_n) begin
      ctle    <= '0;
      tap1    <= '0;
      tap2    <= '0;
      tap2_neg <= 1'b0;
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
      tap2_neg <= !cal_request && tap2_code_neg;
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
