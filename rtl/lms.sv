module lms #(
  parameter int WORD        = 16,
  parameter int TAP_WIDTH   = 6,
  parameter int COUNT_WIDTH = 32,
  parameter int ACC_WIDTH   = 20,
  parameter int SETTLE_BAND = 2
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   init,
  input  logic                   run,
  input  logic [COUNT_WIDTH-1:0] step,
  input  logic [COUNT_WIDTH-1:0] settle_window,
  input  logic [TAP_WIDTH-1:0]   level_init,
  input  logic [WORD-1:0]        data_word,
  input  logic [WORD-1:0]        error_word,
  output logic [TAP_WIDTH-1:0]   tap1,
  output logic [TAP_WIDTH-1:0]   tap2,
  output logic [TAP_WIDTH-1:0]   level,
  output logic                   settled
);

  localparam int VOTE_WIDTH = $clog2(WORD) + 2;
  localparam logic [TAP_WIDTH-1:0] TAP_MAX = '1;
  localparam logic signed [ACC_WIDTH-1:0] STEP_MAX = ACC_WIDTH'(1 << (ACC_WIDTH - 2));

  logic signed [VOTE_WIDTH-1:0] vote1, vote2, vote_level;
  logic signed [ACC_WIDTH-1:0]  acc1, acc2, acc_level;
  logic signed [ACC_WIDTH-1:0]  next1, next2, next_level;
  logic signed [ACC_WIDTH-1:0]  limit;
  logic [1:0]                   previous;
  logic [WORD+1:0]              decisions;
  logic [COUNT_WIDTH-1:0]       window_count;
  logic [TAP_WIDTH-1:0]         snap1, snap2, snap_level;
  logic                         armed;

  // sign-sign votes from data ones only, since the error slicer sits at +level
  assign decisions = {data_word, previous};

  always_comb begin
    vote1      = '0;
    vote2      = '0;
    vote_level = '0;
    for (int index = 0; index < WORD; index++) begin
      if (data_word[index]) begin
        vote_level = vote_level + (error_word[index] ? 1 : -1);
        vote1 = vote1 + ((error_word[index] == decisions[index+1]) ? 1 : -1);
        vote2 = vote2 + ((error_word[index] == decisions[index]) ? 1 : -1);
      end
    end
  end

  // a step beyond the accumulators is clipped so that they cannot wrap
  assign limit      = step >= COUNT_WIDTH'(STEP_MAX) ? STEP_MAX : ACC_WIDTH'(step);
  assign next1      = acc1 + ACC_WIDTH'(vote1);
  assign next2      = acc2 + ACC_WIDTH'(vote2);
  assign next_level = acc_level + ACC_WIDTH'(vote_level);

  function automatic logic near(logic [TAP_WIDTH-1:0] value, logic [TAP_WIDTH-1:0] snap);
    return (value > snap ? value - snap : snap - value) <= TAP_WIDTH'(SETTLE_BAND);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous     <= '0;
      acc1         <= '0;
      acc2         <= '0;
      acc_level    <= '0;
      tap1         <= '0;
      tap2         <= '0;
      level        <= '0;
      window_count <= '0;
      snap1        <= '0;
      snap2        <= '0;
      snap_level   <= '0;
      armed        <= 1'b0;
      settled      <= 1'b0;
    end else begin
      previous <= data_word[WORD-1:WORD-2];

      if (init) begin
        acc1         <= '0;
        acc2         <= '0;
        acc_level    <= '0;
        tap1         <= '0;
        tap2         <= '0;
        level        <= level_init;
        window_count <= '0;
        snap1        <= '0;
        snap2        <= '0;
        snap_level   <= level_init;
        armed        <= 1'b0;
        settled      <= 1'b0;
      end else if (run) begin
        // taps are unsigned and rest at zero against a cursor of the wrong sign
        acc1 <= next1;
        if (next1 >= limit) begin
          acc1 <= '0;
          if (tap1 != TAP_MAX) tap1 <= tap1 + 1'b1;
        end else if (next1 <= -limit) begin
          acc1 <= '0;
          if (tap1 != '0) tap1 <= tap1 - 1'b1;
        end

        acc2 <= next2;
        if (next2 >= limit) begin
          acc2 <= '0;
          if (tap2 != TAP_MAX) tap2 <= tap2 + 1'b1;
        end else if (next2 <= -limit) begin
          acc2 <= '0;
          if (tap2 != '0) tap2 <= tap2 - 1'b1;
        end

        acc_level <= next_level;
        if (next_level >= limit) begin
          acc_level <= '0;
          if (level != TAP_MAX) level <= level + 1'b1;
        end else if (next_level <= -limit) begin
          acc_level <= '0;
          if (level != '0) level <= level - 1'b1;
        end

        // Settled once a whole window leaves every code within the band. The
        // first window is skipped because the taps barely move until the level
        // has found the data.
        window_count <= window_count + 1'b1;
        if (window_count + 1'b1 >= settle_window) begin
          window_count <= '0;
          snap1        <= tap1;
          snap2        <= tap2;
          snap_level   <= level;
          armed        <= 1'b1;
          if (armed && near(tap1, snap1) && near(tap2, snap2) && near(level, snap_level))
            settled <= 1'b1;
        end
      end
    end
  end

endmodule
