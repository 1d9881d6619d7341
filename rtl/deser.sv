module deser #(
  parameter int LANES = 8
) (
  input  logic               ckdiv,
  input  logic               rst_n,
  input  logic [LANES-1:0]   dout,
  input  logic [LANES-1:0]   eout,
  output logic               ckword,
  output logic [2*LANES-1:0] data_word,
  output logic [2*LANES-1:0] error_word
);

  logic [LANES-1:0] data_low;
  logic [LANES-1:0] error_low;

  // The word registers change on the ckdiv edge that lowers ckword, so they
  // hold for a whole ckdiv period on either side of the rising ckword edge.
  always_ff @(posedge ckdiv or negedge rst_n) begin
    if (!rst_n) begin
      ckword     <= 1'b0;
      data_low   <= '0;
      error_low  <= '0;
      data_word  <= '0;
      error_word <= '0;
    end else begin
      ckword <= !ckword;
      if (!ckword) begin
        data_low  <= dout;
        error_low <= eout;
      end else begin
        data_word  <= {dout, data_low};
        error_word <= {eout, error_low};
      end
    end
  end

endmodule
