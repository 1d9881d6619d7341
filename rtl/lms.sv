module lms
  import kalvex_pkg::*;
#(
  parameter int WORD        = 16,
  parameter int TAP_WIDTH   = 6,
  parameter int ACC_WIDTH   = 20,
  parameter int SETTLE_BAND = 2
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    init,
  input  logic                    run,
  input  logic [STEP_WIDTH-1:0]   step,
  input  logic [WINDOW_WIDTH-1:0] settle_window,
  input  logic [TAP_WIDTH-1:0]    level_init,
  input  logic [TAP_WIDTH:0]      tap2_init,
  input  logic [WORD-1:0]         data_word,
  input  logic [WORD-1:0]         error_word,
  output logic [TAP_WIDTH-1:0]    tap1,
  output logic [TAP_WIDTH-1:0]    tap2,
  output logic                    tap2_neg,
  output logic [TAP_WIDTH-1:0]    level,
  output logic                    settled,
  output logic                    dead
);

  localparam int VOTE_WIDTH = $clog2(WORD) + 2;
  localparam int COUNT_BITS = $clog2(WORD + 1);
  localparam logic [TAP_WIDTH-1:0] TAP_MAX = '1;
  localparam logic signed [TAP_WIDTH:0] TAP2_MAX = (TAP_WIDTH + 1)'(TAP_MAX);
  localparam logic [STEP_WIDTH-1:0] STEP_MAX = STEP_WIDTH'(1 << (ACC_WIDTH - 2));
  localparam int TOTAL_WIDTH = WINDOW_WIDTH + COUNT_BITS;
  localparam int JUDGE_WIDTH = TOTAL_WIDTH + 4;

  logic [WORD+1:0]               decisions;
  logic [COUNT_BITS-1:0]         ones, agree1, agree2, fired;
  logic signed [VOTE_WIDTH-1:0]  vote1, vote2, vote_level;
  logic [1:0]                    previous;
  logic signed [ACC_WIDTH-1:0]   acc1, acc2, acc_level;
  logic signed [ACC_WIDTH-1:0]   limit, limit_neg;
  logic                          up1, down1, up2, down2, up_level, down_level;
  logic                          step1, step2, step_level;
  logic [WINDOW_WIDTH-1:0]       window, window_left;
  logic [TAP_WIDTH-1:0]          snap1, snap_level;
  logic signed [TAP_WIDTH:0]     tap2_value, snap2, tap2_start;
  logic                          armed;
  logic [STEP_WIDTH-1:0]         step_used;
  logic [WINDOW_WIDTH-1:0]       window_used;
  logic [STEP_WIDTH+1:0]         window_least;
  logic [COUNT_BITS-1:0]         ones_word, fired_word;
  logic [TOTAL_WIDTH-1:0]        ones_total, fired_total, ones_judged, fired_judged;
  logic [TOTAL_WIDTH-1:0]        ones_most;
  logic                          judge, steady;
  logic [JUDGE_WIDTH-1:0]        fired_tenfold, ones_ninefold;
  logic                          live;

  // sign-sign votes from data ones only, since the error slicer sits at +level
  assign decisions = {data_word, previous};

  always_comb begin
    ones   = '0;
    agree1 = '0;
    agree2 = '0;
    fired  = '0;
    for (int index = 0; index < WORD; index++) begin
      ones   = ones + COUNT_BITS'(data_word[index]);
      fired  = fired + COUNT_BITS'(data_word[index] & error_word[index]);
      agree1 = agree1 + COUNT_BITS'(data_word[index] & (error_word[index] == decisions[index+1]));
      agree2 = agree2 + COUNT_BITS'(data_word[index] & (error_word[index] == decisions[index]));
    end
  end

  function automatic logic near(logic [TAP_WIDTH-1:0] value, logic [TAP_WIDTH-1:0] snap);
    return (value > snap ? value - snap : snap - value) <= TAP_WIDTH'(SETTLE_BAND);
  endfunction

  // one bit wider, so a gap across zero cannot wrap
  function automatic logic near_signed(logic signed [TAP_WIDTH:0] value, logic signed [TAP_WIDTH:0] snap);
    logic signed [TAP_WIDTH+1:0] gap;
    gap = (TAP_WIDTH + 2)'(value) - (TAP_WIDTH + 2)'(snap);
    return gap <= (TAP_WIDTH + 2)'(SETTLE_BAND) && gap >= -(TAP_WIDTH + 2)'(SETTLE_BAND);
  endfunction

  // tap 2 is held in two's complement and leaves as sign and magnitude
  assign tap2_start = tap2_init[TAP_WIDTH] ? -$signed({1'b0, tap2_init[TAP_WIDTH-1:0]})
                                           : $signed({1'b0, tap2_init[TAP_WIDTH-1:0]});
  assign tap2_neg   = tap2_value[TAP_WIDTH];
  assign tap2       = tap2_neg ? TAP_WIDTH'(-tap2_value) : tap2_value[TAP_WIDTH-1:0];

  // Settings are clamped to a step of at least 1 and a settle window of at
  // least 16 words and four steps. A window shorter than a few steps sees the
  // codes still while the level is finding the data, and settles at once.
  assign step_used    = step == '0 ? STEP_WIDTH'(1) : step >= STEP_MAX ? STEP_MAX : step;
  assign window_least = step_used < STEP_WIDTH'(WINDOW_MIN / 4) ? (STEP_WIDTH + 2)'(WINDOW_MIN)
                                                                : {step_used, 2'b00};
  assign window_used  = window_least > (STEP_WIDTH + 2)'(settle_window)
                      ? (window_least[STEP_WIDTH+1:WINDOW_WIDTH] != '0 ? '1 : window_least[WINDOW_WIDTH-1:0])
                      : settle_window;

  // A window counts as data when an eighth of its bits or more are ones and an
  // eighth or more are zeros, and the error slicer fired on 10% to 90% of the
  // ones. A dead or stuck input moves no code, so it would settle otherwise.
  assign fired_tenfold = (JUDGE_WIDTH'(fired_judged) << 3) + (JUDGE_WIDTH'(fired_judged) << 1);
  assign ones_ninefold = (JUDGE_WIDTH'(ones_judged) << 3) + JUDGE_WIDTH'(ones_judged);
  assign live = ones_judged >= (TOTAL_WIDTH'(window) << 1) && ones_judged <= ones_most
             && fired_tenfold >= JUDGE_WIDTH'(ones_judged) && fired_tenfold <= ones_ninefold;

  // a code moves one word after its total crosses the step, and the total restarts
  assign step1      = up1 || down1;
  assign step2      = up2 || down2;
  assign step_level = up_level || down_level;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      previous    <= '0;
      vote1       <= '0;
      vote2       <= '0;
      vote_level  <= '0;
      acc1        <= '0;
      acc2        <= '0;
      acc_level   <= '0;
      limit       <= '0;
      limit_neg   <= '0;
      {up1, down1, up2, down2, up_level, down_level} <= '0;
      tap1        <= '0;
      tap2_value  <= '0;
      level       <= '0;
      window      <= '0;
      window_left <= '0;
      snap1       <= '0;
      snap2       <= '0;
      snap_level  <= '0;
      armed       <= 1'b0;
      settled     <= 1'b0;
      dead        <= 1'b0;
      ones_word   <= '0;
      fired_word  <= '0;
      ones_total  <= '0;
      fired_total <= '0;
      ones_judged <= '0;
      fired_judged <= '0;
      ones_most   <= '0;
      judge       <= 1'b0;
      steady      <= 1'b0;
    end else begin
      // votes of this word, summed in the next
      previous   <= data_word[WORD-1:WORD-2];
      vote1      <= 2 * VOTE_WIDTH'(agree1) - VOTE_WIDTH'(ones);
      vote2      <= 2 * VOTE_WIDTH'(agree2) - VOTE_WIDTH'(ones);
      vote_level <= 2 * VOTE_WIDTH'(fired) - VOTE_WIDTH'(ones);
      ones_word  <= ones;
      fired_word <= fired;
      judge      <= 1'b0;

      if (init) begin
        // a step beyond the accumulators is clipped so that they cannot wrap
        limit       <= ACC_WIDTH'(step_used);
        limit_neg   <= -ACC_WIDTH'(step_used);
        window      <= window_used;
        window_left <= window_used;
        ones_most   <= (TOTAL_WIDTH'(window_used) << 4) - (TOTAL_WIDTH'(window_used) << 1);
        ones_total  <= '0;
        fired_total <= '0;
        steady      <= 1'b0;
        dead        <= 1'b0;
        acc1        <= '0;
        acc2        <= '0;
        acc_level   <= '0;
        {up1, down1, up2, down2, up_level, down_level} <= '0;
        tap1        <= '0;
        tap2_value  <= tap2_start;
        level       <= level_init;
        snap1       <= '0;
        snap2       <= tap2_start;
        snap_level  <= level_init;
        armed       <= 1'b0;
        settled     <= 1'b0;
      end else if (run) begin
        acc1      <= (step1 ? '0 : acc1) + ACC_WIDTH'(vote1);
        acc2      <= (step2 ? '0 : acc2) + ACC_WIDTH'(vote2);
        acc_level <= (step_level ? '0 : acc_level) + ACC_WIDTH'(vote_level);

        up1        <= !step1 && acc1 >= limit;
        down1      <= !step1 && acc1 <= limit_neg;
        up2        <= !step2 && acc2 >= limit;
        down2      <= !step2 && acc2 <= limit_neg;
        up_level   <= !step_level && acc_level >= limit;
        down_level <= !step_level && acc_level <= limit_neg;

        // tap 1 is unsigned and rests at zero against a negative cursor, tap 2 takes either sign
        if (up1 && tap1 != TAP_MAX)         tap1  <= tap1 + 1'b1;
        if (down1 && tap1 != '0)            tap1  <= tap1 - 1'b1;
        if (up2 && tap2_value != TAP2_MAX)  tap2_value <= tap2_value + 1'b1;
        if (down2 && tap2_value != -TAP2_MAX) tap2_value <= tap2_value - 1'b1;
        if (up_level && level != TAP_MAX)   level <= level + 1'b1;
        if (down_level && level != '0)      level <= level - 1'b1;

        // Settled once a whole window of data leaves every code within the
        // band. The first window is skipped because the taps barely move until
        // the level has found the data. The window is judged in the next word.
        ones_total  <= ones_total + TOTAL_WIDTH'(ones_word);
        fired_total <= fired_total + TOTAL_WIDTH'(fired_word);
        window_left <= window_left - 1'b1;
        if (window_left <= WINDOW_WIDTH'(1)) begin
          window_left  <= window;
          snap1        <= tap1;
          snap2        <= tap2_value;
          snap_level   <= level;
          armed        <= 1'b1;
          steady       <= armed && near(tap1, snap1) && near_signed(tap2_value, snap2) && near(level, snap_level);
          ones_judged  <= ones_total;
          fired_judged <= fired_total;
          ones_total   <= TOTAL_WIDTH'(ones_word);
          fired_total  <= TOTAL_WIDTH'(fired_word);
          judge        <= 1'b1;
        end

        if (judge) begin
          dead <= !live;
          if (steady && live) settled <= 1'b1;
        end
      end
    end
  end

endmodule
