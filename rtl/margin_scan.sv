module margin_scan
  import kalvex_pkg::*;
#(
  parameter int WORD         = 16,
  parameter int CODE_WIDTH   = 6,
  parameter int SETTLE_WORDS = 6,
  parameter int PAST_MISS    = 2,
  parameter int TALLY_WIDTH  = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   abort,
  input  logic [SCAN_WIDTH-1:0]  bits_per_step,
  input  logic [WORD-1:0]        data_word,
  input  logic [WORD-1:0]        error_word,
  output logic                   active,
  output logic                   done,
  output logic [CODE_WIDTH-1:0]  code,
  output logic                   negative,
  output logic [CODE_WIDTH-1:0]  clean_pos,
  output logic [CODE_WIDTH-1:0]  clean_neg,
  output logic [CODE_WIDTH-1:0]  stop_pos,
  output logic [CODE_WIDTH-1:0]  stop_neg,
  output logic [PAST_MISS:0][TALLY_WIDTH-1:0] tally_pos,
  output logic [PAST_MISS:0][TALLY_WIDTH-1:0] tally_neg
);

  localparam int MISS_WIDTH  = $clog2(WORD + 1);
  localparam int WORD_SHIFT  = $clog2(WORD);
  localparam int STEP_WORDS  = SCAN_WIDTH - WORD_SHIFT + 1;
  localparam int PAST_BITS   = $clog2(PAST_MISS + 1);
  localparam logic [CODE_WIDTH-1:0] CODE_MAX = '1;
  localparam int SETTLE_BITS = $clog2(SETTLE_WORDS + 1);

  // each step settles, counts its words, then decides
  typedef enum logic [1:0] {
    SETTLE,
    COUNT,
    DECIDE
  } step_t;

  step_t                             step;
  logic [STEP_WORDS-1:0]             step_words, words_left;
  logic [SCAN_WIDTH:0]               misses;
  logic [MISS_WIDTH-1:0]             word_misses;
  logic [MISS_WIDTH-1:0]             sampled;
  logic [SETTLE_BITS-1:0]            settle_left;
  logic                              missed;
  logic [CODE_WIDTH-1:0]             first_miss;
  logic                              step_missed;
  logic [CODE_WIDTH-1:0]             miss_code;
  logic [CODE_WIDTH-1:0]             clean;
  logic [TALLY_WIDTH-1:0]            tally;
  logic [CODE_WIDTH-1:0]             past;
  logic [SCAN_WIDTH:0]               padded_bits;
  logic [STEP_WORDS-1:0]             start_words;

  // a miss is an error decision that differs from its data decision
  always_comb begin
    word_misses = '0;
    for (int index = 0; index < WORD; index++)
      word_misses = word_misses + MISS_WIDTH'(data_word[index] ^ error_word[index]);
  end

  // a step holds the words that carry at least its bits, and 16 words or more
  assign padded_bits = {1'b0, bits_per_step} + (SCAN_WIDTH + 1)'(WORD - 1);
  assign start_words = padded_bits < (SCAN_WIDTH + 1)'(WINDOW_MIN * WORD) ? STEP_WORDS'(WINDOW_MIN)
                                                                          : STEP_WORDS'(padded_bits >> WORD_SHIFT);

  assign step_missed = misses != '0;
  assign miss_code   = missed ? first_miss : code;
  assign clean       = (missed || step_missed) ? miss_code - 1'b1 : code;
  assign past        = code - miss_code;

  // misses of the first missed step and the steps past it, saturating
  assign tally = misses > (SCAN_WIDTH + 1)'({TALLY_WIDTH{1'b1}}) ? '1 : misses[TALLY_WIDTH-1:0];

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      active       <= 1'b0;
      done         <= 1'b0;
      code         <= '0;
      negative     <= 1'b0;
      clean_pos    <= '0;
      clean_neg    <= '0;
      stop_pos     <= '0;
      stop_neg     <= '0;
      tally_pos    <= '0;
      tally_neg    <= '0;
      step         <= SETTLE;
      step_words   <= '0;
      words_left   <= '0;
      misses       <= '0;
      sampled      <= '0;
      settle_left  <= '0;
      missed       <= 1'b0;
      first_miss   <= '0;
    end else begin
      sampled <= word_misses;

      if (abort) begin
        active     <= 1'b0;
        code       <= '0;
        negative   <= 1'b0;
      end else if (start) begin
        active      <= 1'b1;
        done        <= 1'b0;
        code        <= CODE_WIDTH'(1);
        negative    <= 1'b0;
        tally_pos   <= '0;
        tally_neg   <= '0;
        step        <= SETTLE;
        step_words  <= start_words;
        words_left  <= start_words;
        misses      <= '0;
        settle_left <= SETTLE_BITS'(SETTLE_WORDS);
        missed      <= 1'b0;
      end else if (active) begin
        case (step)
          // skip the words in flight, as the trim search does
          SETTLE: begin
            settle_left <= settle_left - 1'b1;
            if (settle_left <= SETTLE_BITS'(1)) step <= COUNT;
          end

          COUNT: begin
            misses     <= misses + (SCAN_WIDTH + 1)'(sampled);
            words_left <= words_left - 1'b1;
            if (words_left <= STEP_WORDS'(1)) step <= DECIDE;
          end

          DECIDE: begin
            step        <= SETTLE;
            settle_left <= SETTLE_BITS'(SETTLE_WORDS);
            words_left  <= step_words;
            misses      <= '0;
            if (step_missed && !missed) begin
              missed     <= 1'b1;
              first_miss <= code;
            end
            if ((missed || step_missed) && past <= CODE_WIDTH'(PAST_MISS)) begin
              if (negative) tally_neg[past[PAST_BITS-1:0]] <= tally;
              else          tally_pos[past[PAST_BITS-1:0]] <= tally;
            end

            // stop two codes past the first miss, or at full scale
            if (((missed || step_missed) && code == miss_code + CODE_WIDTH'(PAST_MISS)) || code == CODE_MAX) begin
              missed <= 1'b0;
              if (!negative) begin
                clean_pos <= clean;
                stop_pos  <= code;
                negative  <= 1'b1;
                code      <= CODE_WIDTH'(1);
              end else begin
                clean_neg <= clean;
                stop_neg  <= code;
                active    <= 1'b0;
                done      <= 1'b1;
                code      <= '0;
                negative  <= 1'b0;
              end
            end else begin
              code <= code + 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
