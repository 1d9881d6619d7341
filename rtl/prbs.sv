module prbs #(
  parameter int WORD        = 16,
  parameter int COUNT_WIDTH = 32,
  parameter int BITS_WIDTH  = 48,
  parameter int LOCK_WORDS  = 4,
  parameter int LOSS_ERRORS = 8
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   out_rst_n,
  input  logic                   prbs31,
  input  logic                   loopback,
  input  logic                   clear,
  input  logic                   reseed,
  input  logic                   inject,
  input  logic [WORD-1:0]        data_word,
  output logic [WORD-1:0]        pattern,
  output logic                   locked,
  output logic                   lock_lost,
  output logic [COUNT_WIDTH-1:0] errors,
  output logic [BITS_WIDTH-1:0]  bits
);

  localparam int LENGTH = 31;
  localparam int ERROR_WIDTH = $clog2(WORD + 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = '1;
  localparam logic [BITS_WIDTH-1:0] BITS_MAX = '1;
  localparam int LOCK_BITS = $clog2(LOCK_WORDS);
  localparam logic [LOCK_BITS-1:0] LOCK_LAST = LOCK_BITS'(LOCK_WORDS - 1);

  logic [LENGTH-1:0]             generator_history;
  logic [LENGTH-1:0]             received_history;
  logic [LENGTH-1:0]             reference_history;
  logic [WORD-1:0]               generated;
  logic [WORD-1:0]               received;
  logic [LENGTH-1:0]             received_next;
  logic                          seeded;
  logic [WORD-1:0]               expected;
  logic [ERROR_WIDTH-1:0]        word_errors;
  logic                          any_error;
  logic                          lost;
  logic [LOCK_BITS-1:0]          clean_words;
  logic [ERROR_WIDTH-1:0]        counted_errors;
  logic                          counted_word;
  logic [COUNT_WIDTH:0]          errors_sum;
  logic [BITS_WIDTH:0]           bits_sum;
  logic                          bits_full;

  // The history is held in time order with bit 0 the oldest. For PRBS7 the
  // later bits of a word depend on earlier bits of the same word, so the loop
  // must run in bit order.
  function automatic logic [WORD-1:0] next_word(logic [LENGTH-1:0] history, logic long);
    logic [LENGTH+WORD-1:0] sequence_bits;
    sequence_bits = {{WORD{1'b0}}, history};
    for (int index = LENGTH; index < LENGTH + WORD; index++)
      sequence_bits[index] = long ? sequence_bits[index-31] ^ sequence_bits[index-28]
                                  : sequence_bits[index-7] ^ sequence_bits[index-6];
    return sequence_bits[LENGTH+WORD-1:LENGTH];
  endfunction

  function automatic logic [LENGTH-1:0] advance(logic [LENGTH-1:0] history, logic [WORD-1:0] word);
    return LENGTH'({word, history} >> WORD);
  endfunction

  // generator, with one bit flipped at the output on inject
  assign generated = next_word(generator_history, prbs31);

  // Both orders share the history, and PRBS7 taps only its last seven bits,
  // which are zero in about 1% of PRBS31 words. A write of the control or a
  // clear therefore loads all ones.
  always_ff @(posedge clk) begin
    if (!rst_n) generator_history <= '1;
    else        generator_history <= (clear || reseed) ? '1 : advance(generator_history, generated);
  end

  // the pattern leaves the block, so it is cleared without a clock
  always_ff @(posedge clk or negedge out_rst_n) begin
    if (!out_rst_n) pattern <= '0;
    else            pattern <= generated ^ WORD'(inject);
  end

  // checker, seeded from the received bits until a run of clean words
  assign received = loopback ? pattern : data_word;
  assign received_next = advance(received_history, received);

  // A stuck line predicts itself without error, so the lock also needs a
  // history that no PRBS register can hold.
  assign seeded = prbs31 ? received_next != '0 : received_next[LENGTH-1 -: 7] != '0;
  assign expected = locked ? next_word(reference_history, prbs31)
                           : next_word(received_history, prbs31);

  always_comb begin
    word_errors = '0;
    for (int index = 0; index < WORD; index++)
      word_errors = word_errors + ERROR_WIDTH'(expected[index] ^ received[index]);
  end
  assign any_error = expected != received;

  // a word with too many errors drops the lock in the next word, uncounted
  assign lost = counted_word && 32'(counted_errors) >= LOSS_ERRORS;

  // A locked word's errors and bits are added to the counts in the next word.
  // The errors stop with the bit count, so that a ratio read later still holds.
  assign errors_sum = {1'b0, errors} + (COUNT_WIDTH + 1)'(counted_errors);
  assign bits_sum   = {1'b0, bits} + (BITS_WIDTH + 1)'(counted_word ? WORD : 0);
  assign bits_full  = bits == BITS_MAX;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      received_history  <= '0;
      reference_history <= '0;
      locked            <= 1'b0;
      lock_lost         <= 1'b0;
      clean_words       <= '0;
      counted_errors    <= '0;
      counted_word      <= 1'b0;
      errors            <= '0;
      bits              <= '0;
    end else begin
      received_history <= received_next;
      counted_errors   <= '0;
      counted_word     <= 1'b0;

      if (clear) begin
        locked      <= 1'b0;
        lock_lost   <= 1'b0;
        clean_words <= '0;
        errors      <= '0;
        bits        <= '0;
      end else begin
        if (reseed) lock_lost <= 1'b0;
        if (!bits_full) errors <= errors_sum[COUNT_WIDTH] ? COUNT_MAX : errors_sum[COUNT_WIDTH-1:0];
        bits <= bits_sum[BITS_WIDTH] ? BITS_MAX : bits_sum[BITS_WIDTH-1:0];

        if (!locked) begin
          if (any_error || !seeded) begin
            clean_words <= '0;
          end else if (clean_words == LOCK_LAST) begin
            locked            <= 1'b1;
            reference_history <= received_next;
          end else begin
            clean_words <= clean_words + 1'b1;
          end
        end else if (lost) begin
          locked      <= 1'b0;
          lock_lost   <= 1'b1;
          clean_words <= '0;
        end else begin
          reference_history <= advance(reference_history, expected);
          counted_errors    <= word_errors;
          counted_word      <= 1'b1;
        end
      end
    end
  end

endmodule
