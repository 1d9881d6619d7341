module offset_cal
  import kalvex_pkg::*;
#(
  parameter int WORD         = 16,
  parameter int TRIM_WIDTH   = 6,
  parameter int SETTLE_WORDS = 6
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    run,
  input  logic [WINDOW_WIDTH-1:0] window,
  input  logic [WORD-1:0]         data_word,
  input  logic [WORD-1:0]         error_word,
  output logic [TRIM_WIDTH-1:0]   trim_de,
  output logic [TRIM_WIDTH-1:0]   trim_ee,
  output logic [TRIM_WIDTH-1:0]   trim_do,
  output logic [TRIM_WIDTH-1:0]   trim_eo,
  output logic [3:0]              flags,
  output logic                    done
);

  localparam int SLICERS = 4;
  localparam int HALF = WORD / 2;
  localparam int SAMPLE_WIDTH = $clog2(HALF + 1);
  localparam int ONES_WIDTH = WINDOW_WIDTH + $clog2(HALF);
  localparam int INDEX_WIDTH = $clog2(TRIM_WIDTH);
  localparam logic signed [TRIM_WIDTH:0] TRIM_MAX = (TRIM_WIDTH+1)'((1 << (TRIM_WIDTH - 1)) - 1);
  localparam logic signed [TRIM_WIDTH:0] TRIM_ZERO = (TRIM_WIDTH+1)'(1 << (TRIM_WIDTH - 1));
  localparam logic [TRIM_WIDTH-1:0] CODE_HIGH = '1;
  localparam int SETTLE_BITS = $clog2(SETTLE_WORDS + 1);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    ROUND_LOW,
    ROUND_HIGH
  } phase_t;

  // a trial settles, counts its window, weighs the counts, then decides
  typedef enum logic [1:0] {
    SETTLE,
    COUNT,
    WEIGH,
    DECIDE
  } step_t;

  phase_t                        phase;
  step_t                         step;
  logic                          running;
  logic [INDEX_WIDTH-1:0]        bit_index;
  logic [WINDOW_WIDTH-1:0]       window_words, words_left;
  logic [ONES_WIDTH-1:0]         half_count;
  logic [SETTLE_BITS-1:0]        settle_left;
  logic [WINDOW_WIDTH-1:0]       window_used;

  // search state, one entry a slicer in the order de, ee, do, eo
  logic [TRIM_WIDTH-1:0]         code [SLICERS];
  logic signed [TRIM_WIDTH:0]    trial [SLICERS];
  logic [SAMPLE_WIDTH-1:0]       word_ones [SLICERS];
  logic [SAMPLE_WIDTH-1:0]       sampled [SLICERS];
  logic [ONES_WIDTH-1:0]         ones [SLICERS];
  logic                          above [SLICERS];
  logic [ONES_WIDTH-1:0]         miss [SLICERS];
  logic [ONES_WIDTH-1:0]         miss_low [SLICERS];

  // ones a word. The demux delivers the ck180 half first, so the ck0
  // slicers de and ee sit at the odd bits and do and eo at the even ones.
  always_comb begin
    for (int slicer = 0; slicer < SLICERS; slicer++) word_ones[slicer] = '0;
    for (int index = 0; index < HALF; index++) begin
      word_ones[0] = word_ones[0] + SAMPLE_WIDTH'(data_word[2*index+1]);
      word_ones[1] = word_ones[1] + SAMPLE_WIDTH'(error_word[2*index+1]);
      word_ones[2] = word_ones[2] + SAMPLE_WIDTH'(data_word[2*index]);
      word_ones[3] = word_ones[3] + SAMPLE_WIDTH'(error_word[2*index]);
    end
  end

  assign window_used = window < WINDOW_WIDTH'(WINDOW_MIN) ? WINDOW_WIDTH'(WINDOW_MIN) : window;

  function automatic logic [ONES_WIDTH-1:0] distance(logic [ONES_WIDTH-1:0] count,
                                                     logic [ONES_WIDTH-1:0] half);
    return count > half ? count - half : half - count;
  endfunction

  function automatic logic signed [TRIM_WIDTH:0] clamp(logic signed [TRIM_WIDTH:0] value);
    if (value > TRIM_MAX) return TRIM_MAX;
    if (value < -TRIM_MAX) return -TRIM_MAX;
    return value;
  endfunction

  function automatic logic [TRIM_WIDTH-1:0] sign_magnitude(logic signed [TRIM_WIDTH:0] value);
    logic [TRIM_WIDTH-2:0] magnitude;
    magnitude = (TRIM_WIDTH-1)'(value < 0 ? -value : value);
    return {value < 0, magnitude};
  endfunction

  // the trial code is offset binary, so code 2^(n-1) is a trim of zero
  function automatic logic signed [TRIM_WIDTH:0] signed_trim(logic [TRIM_WIDTH-1:0] value);
    return $signed({1'b0, value}) - TRIM_ZERO;
  endfunction

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase        <= IDLE;
      step         <= SETTLE;
      running      <= 1'b0;
      bit_index    <= '0;
      window_words <= '0;
      words_left   <= '0;
      half_count   <= '0;
      settle_left  <= '0;
      flags        <= '0;
      done         <= 1'b0;
      for (int slicer = 0; slicer < SLICERS; slicer++) begin
        code[slicer]     <= '0;
        trial[slicer]    <= '0;
        sampled[slicer]  <= '0;
        ones[slicer]     <= '0;
        above[slicer]    <= 1'b0;
        miss[slicer]     <= '0;
        miss_low[slicer] <= '0;
      end
    end else begin
      running <= run;
      for (int slicer = 0; slicer < SLICERS; slicer++) sampled[slicer] <= word_ones[slicer];

      if (!run) begin
        phase <= IDLE;
        done  <= 1'b0;
      end else if (!running) begin
        // first trial of the search at zero trim, with the window latched
        phase        <= SEARCH;
        step         <= SETTLE;
        bit_index    <= INDEX_WIDTH'(TRIM_WIDTH - 1);
        window_words <= window_used;
        words_left   <= window_used;
        half_count   <= ONES_WIDTH'(window_used) * ONES_WIDTH'(HALF / 2);
        settle_left  <= SETTLE_BITS'(SETTLE_WORDS);
        flags        <= '0;
        for (int slicer = 0; slicer < SLICERS; slicer++) begin
          code[slicer]  <= '0;
          trial[slicer] <= '0;
          ones[slicer]  <= '0;
        end
      end else if (phase != IDLE) begin
        case (step)
          // Skip the words still in flight after a trim change: four through
          // the output flops, deser and the count's own register, and two
          // more for the DAC and the demux.
          SETTLE: begin
            settle_left <= settle_left - 1'b1;
            if (settle_left <= SETTLE_BITS'(1)) step <= COUNT;
          end

          COUNT: begin
            for (int slicer = 0; slicer < SLICERS; slicer++)
              ones[slicer] <= ones[slicer] + ONES_WIDTH'(sampled[slicer]);
            words_left <= words_left - 1'b1;
            if (words_left <= WINDOW_WIDTH'(1)) step <= WEIGH;
          end

          WEIGH: begin
            for (int slicer = 0; slicer < SLICERS; slicer++) begin
              above[slicer] <= ones[slicer] > half_count;
              miss[slicer]  <= distance(ones[slicer], half_count);
            end
            step <= DECIDE;
          end

          DECIDE: begin
            step         <= SETTLE;
            settle_left  <= SETTLE_BITS'(SETTLE_WORDS);
            words_left   <= window_words;
            for (int slicer = 0; slicer < SLICERS; slicer++) ones[slicer] <= '0;

            case (phase)
              SEARCH: begin
                for (int slicer = 0; slicer < SLICERS; slicer++) begin
                  logic [TRIM_WIDTH-1:0] kept;
                  kept = code[slicer];
                  // more ones than zeros: the decision point is still low, so keep the bit
                  if (above[slicer]) kept[bit_index] = 1'b1;
                  code[slicer] <= kept;
                  if (bit_index != 0)
                    trial[slicer] <= signed_trim(kept | (TRIM_WIDTH'(1) << (bit_index - 1'b1)));
                  else
                    trial[slicer] <= clamp(signed_trim(kept));
                end
                if (bit_index != 0) begin
                  bit_index <= bit_index - 1'b1;
                end else begin
                  phase <= ROUND_LOW;
                end
              end

              ROUND_LOW: begin
                for (int slicer = 0; slicer < SLICERS; slicer++) begin
                  miss_low[slicer] <= miss[slicer];
                  flags[slicer]    <= code[slicer] == '0 || code[slicer] == CODE_HIGH;
                  trial[slicer]    <= clamp(signed_trim(code[slicer]) + 1'b1);
                end
                phase <= ROUND_HIGH;
              end

              ROUND_HIGH: begin
                for (int slicer = 0; slicer < SLICERS; slicer++)
                  if (flags[slicer] || miss_low[slicer] <= miss[slicer])
                    trial[slicer] <= clamp(signed_trim(code[slicer]));
                phase <= IDLE;
                done  <= 1'b1;
              end

              default: ;
            endcase
          end

          default: ;
        endcase
      end
    end
  end

  assign trim_de = sign_magnitude(trial[0]);
  assign trim_ee = sign_magnitude(trial[1]);
  assign trim_do = sign_magnitude(trial[2]);
  assign trim_eo = sign_magnitude(trial[3]);

endmodule
