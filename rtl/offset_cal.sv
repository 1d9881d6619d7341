module offset_cal #(
  parameter int WORD         = 16,
  parameter int TRIM_WIDTH   = 6,
  parameter int COUNT_WIDTH  = 32,
  parameter int SETTLE_WORDS = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic [COUNT_WIDTH-1:0] window,
  input  logic [WORD-1:0]        data_word,
  input  logic [WORD-1:0]        error_word,
  output logic [TRIM_WIDTH-1:0]  trim_de,
  output logic [TRIM_WIDTH-1:0]  trim_ee,
  output logic [TRIM_WIDTH-1:0]  trim_do,
  output logic [TRIM_WIDTH-1:0]  trim_eo,
  output logic [3:0]             flags,
  output logic                   done
);

  localparam int SLICERS = 4;
  localparam int HALF = WORD / 2;
  localparam int SAMPLE_WIDTH = $clog2(HALF + 1);
  localparam int INDEX_WIDTH = $clog2(TRIM_WIDTH);
  localparam logic signed [TRIM_WIDTH:0] TRIM_MAX = (TRIM_WIDTH+1)'((1 << (TRIM_WIDTH - 1)) - 1);
  localparam logic signed [TRIM_WIDTH:0] TRIM_ZERO = (TRIM_WIDTH+1)'(1 << (TRIM_WIDTH - 1));
  localparam logic [TRIM_WIDTH-1:0] CODE_HIGH = '1;
  localparam int SETTLE_BITS = $clog2(SETTLE_WORDS + 1);
  localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(SETTLE_WORDS);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    ROUND_LOW,
    ROUND_HIGH
  } phase_t;

  phase_t                        phase;
  logic                          running;
  logic [INDEX_WIDTH-1:0]        bit_index;
  logic [COUNT_WIDTH-1:0]        word_count;
  logic [SETTLE_BITS-1:0]        settle_count;

  // search state, one entry a slicer in the order de, ee, do, eo
  logic [TRIM_WIDTH-1:0]         code [SLICERS];
  logic signed [TRIM_WIDTH:0]    trial [SLICERS];
  logic [COUNT_WIDTH-1:0]        ones [SLICERS];
  logic [COUNT_WIDTH-1:0]        ones_low [SLICERS];
  logic [SAMPLE_WIDTH-1:0]       word_ones [SLICERS];
  logic [COUNT_WIDTH-1:0]        half_count;
  logic                          window_end;

  // ones a word, even bits from the ck0 half
  always_comb begin
    for (int slicer = 0; slicer < SLICERS; slicer++) word_ones[slicer] = '0;
    for (int index = 0; index < HALF; index++) begin
      word_ones[0] = word_ones[0] + SAMPLE_WIDTH'(data_word[2*index]);
      word_ones[1] = word_ones[1] + SAMPLE_WIDTH'(error_word[2*index]);
      word_ones[2] = word_ones[2] + SAMPLE_WIDTH'(data_word[2*index+1]);
      word_ones[3] = word_ones[3] + SAMPLE_WIDTH'(error_word[2*index+1]);
    end
  end

  assign half_count = window * COUNT_WIDTH'(HALF / 2);
  assign window_end = settle_count == SETTLE_LAST && word_count + 1'b1 >= window;

  function automatic logic [COUNT_WIDTH-1:0] distance(logic [COUNT_WIDTH-1:0] count,
                                                      logic [COUNT_WIDTH-1:0] half);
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      running      <= 1'b0;
      bit_index    <= '0;
      word_count   <= '0;
      settle_count <= '0;
      flags        <= '0;
      done         <= 1'b0;
      for (int slicer = 0; slicer < SLICERS; slicer++) begin
        code[slicer]     <= '0;
        trial[slicer]    <= '0;
        ones[slicer]     <= '0;
        ones_low[slicer] <= '0;
      end
    end else begin
      running <= run;

      if (!run) begin
        phase <= IDLE;
        done  <= 1'b0;
      end else if (!running) begin
        // first trial of the search at zero trim
        phase        <= SEARCH;
        bit_index    <= INDEX_WIDTH'(TRIM_WIDTH - 1);
        word_count   <= '0;
        settle_count <= '0;
        flags        <= '0;
        for (int slicer = 0; slicer < SLICERS; slicer++) begin
          code[slicer]  <= '0;
          trial[slicer] <= '0;
          ones[slicer]  <= '0;
        end
      end else if (phase != IDLE) begin
        // skip the words still in flight after a trim change
        if (settle_count != SETTLE_LAST) begin
          settle_count <= settle_count + 1'b1;
        end else begin
          word_count <= word_count + 1'b1;
          for (int slicer = 0; slicer < SLICERS; slicer++)
            ones[slicer] <= ones[slicer] + COUNT_WIDTH'(word_ones[slicer]);
        end

        if (window_end) begin
          word_count   <= '0;
          settle_count <= '0;
          for (int slicer = 0; slicer < SLICERS; slicer++) ones[slicer] <= '0;

          case (phase)
            SEARCH: begin
              for (int slicer = 0; slicer < SLICERS; slicer++) begin
                logic [TRIM_WIDTH-1:0] kept;
                kept = code[slicer];
                // more ones than zeros: the decision point is still low, so keep the bit
                if (ones[slicer] + COUNT_WIDTH'(word_ones[slicer]) > half_count)
                  kept[bit_index] = 1'b1;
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
                ones_low[slicer] <= ones[slicer] + COUNT_WIDTH'(word_ones[slicer]);
                flags[slicer]    <= code[slicer] == '0 || code[slicer] == CODE_HIGH;
                trial[slicer]    <= clamp(signed_trim(code[slicer]) + 1'b1);
              end
              phase <= ROUND_HIGH;
            end

            ROUND_HIGH: begin
              for (int slicer = 0; slicer < SLICERS; slicer++) begin
                logic [COUNT_WIDTH-1:0] ones_high;
                ones_high = ones[slicer] + COUNT_WIDTH'(word_ones[slicer]);
                if (flags[slicer] || distance(ones_low[slicer], half_count) <= distance(ones_high, half_count))
                  trial[slicer] <= clamp(signed_trim(code[slicer]));
              end
              phase <= IDLE;
              done  <= 1'b1;
            end

            default: ;
          endcase
        end
      end
    end
  end

  assign trim_de = sign_magnitude(trial[0]);
  assign trim_ee = sign_magnitude(trial[1]);
  assign trim_do = sign_magnitude(trial[2]);
  assign trim_eo = sign_magnitude(trial[3]);

endmodule
