module deser #(
  parameter int LANES = 8
) (
  input  logic               ckdiv,
  input  logic               rst_n,
  input  logic [LANES-1:0]   dout,
  input  logic [LANES-1:0]   eout,
  output logic               ckword,
  output logic               word_en,
  output logic [2*LANES-1:0] data_word,
  output logic [2*LANES-1:0] error_word
);

  logic [LANES-1:0] data_low, data_high;
  logic [LANES-1:0] error_low, error_high;

  // word_en is the complement of ckword from its own flop, so the enabled
  // edges are those that raise ckword. The words change on those edges only
  // and are held for two ckdiv periods, which the multicycle paths of the
  // word logic rely on.
  always_ff @(posedge ckdiv or negedge rst_n) begin
    if (!rst_n) begin
      ckword     <= 1'b0;
      word_en    <= 1'b1;
      data_low   <= '0;
      data_high  <= '0;
      error_low  <= '0;
      error_high <= '0;
      data_word  <= '0;
      error_word <= '0;
    end else begin
      ckword  <= !ckword;
      word_en <= !word_en;
      if (word_en) begin
        data_low   <= dout;
        error_low  <= eout;
        data_word  <= {data_high, data_low};
        error_word <= {error_high, error_low};
      end else begin
        data_high  <= dout;
        error_high <= eout;
      end
    end
  end

endmodule
