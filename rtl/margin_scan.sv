module margin_scan #(
  parameter int WORD         = 16,
  parameter int CODE_WIDTH   = 6,
  parameter int COUNT_WIDTH  = 32,
  parameter int SETTLE_WORDS = 4,
  parameter int PAST_MISS    = 2,
  parameter int TALLY_WIDTH  = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   abort,
  input  logic [COUNT_WIDTH-1:0] bits_per_step,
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

  localparam int MISS_WIDTH = $clog2(WORD + 1);
  localparam int PAST_BITS  = $clog2(PAST_MISS + 1);
  localparam logic [CODE_WIDTH-1:0] CODE_MAX = '1;
  localparam int SETTLE_BITS = $clog2(SETTLE_WORDS + 1);
  localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(SETTLE_WORDS);

  logic [COUNT_WIDTH-1:0]            bit_count;
  logic [COUNT_WIDTH-1:0]            misses;
  logic [MISS_WIDTH-1:0]             word_misses;
  logic [SETTLE_BITS-1:0]            settle_count;
  logic                              missed;
  logic [CODE_WIDTH-1:0]             first_miss;
  logic                              step_end;
  logic                              step_missed;
  logic [CODE_WIDTH-1:0]             miss_code;
  logic [CODE_WIDTH-1:0]             clean;
  logic [COUNT_WIDTH-1:0]            step_misses;
  logic [TALLY_WIDTH-1:0]            tally;
  logic [CODE_WIDTH-1:0]             past;

  // a miss is an error decision that differs from its data decision
  always_comb begin
    word_misses = '0;
    for (int index = 0; index < WORD; index++)
      word_misses = word_misses + MISS_WIDTH'(data_word[index] ^ error_word[index]);
  end

  assign step_end    = settle_count == SETTLE_LAST && bit_count + COUNT_WIDTH'(WORD) >= bits_per_step;
  assign step_misses = misses + COUNT_WIDTH'(word_misses);
  assign step_missed = step_misses != '0;
  assign miss_code   = missed ? first_miss : code;
  assign clean       = (missed || step_missed) ? miss_code - 1'b1 : code;
  assign past        = code - miss_code;

  // misses of the first missed step and the steps past it, saturating
  assign tally = step_misses > COUNT_WIDTH'({TALLY_WIDTH{1'b1}}) ? '1 : step_misses[TALLY_WIDTH-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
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
      bit_count    <= '0;
      misses       <= '0;
      settle_count <= '0;
      missed       <= 1'b0;
      first_miss   <= '0;
    end else if (abort) begin
      active       <= 1'b0;
      code         <= '0;
      negative     <= 1'b0;
    end else if (start) begin
      active       <= 1'b1;
      done         <= 1'b0;
      code         <= CODE_WIDTH'(1);
      negative     <= 1'b0;
      tally_pos    <= '0;
      tally_neg    <= '0;
      bit_count    <= '0;
      misses       <= '0;
      settle_count <= '0;
      missed       <= 1'b0;
    end else if (active) begin
      // skip the words still in flight after a threshold change
      if (settle_count != SETTLE_LAST) begin
        settle_count <= settle_count + 1'b1;
      end else begin
        bit_count <= bit_count + COUNT_WIDTH'(WORD);
        misses    <= misses + COUNT_WIDTH'(word_misses);
      end

      if (step_end) begin
        bit_count    <= '0;
        misses       <= '0;
        settle_count <= '0;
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
    end
  end

endmodule
