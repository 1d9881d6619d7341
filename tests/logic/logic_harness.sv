module logic_harness (
  input  logic        ckdiv,
  input  logic        rstb,
  input  logic [31:0] tx_word,

  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  input  logic        bus_we,
  output logic [31:0] bus_rdata,
  output logic        ckword,

  output logic [47:0] codes,
  output logic [3:0]  status,
  output logic [15:0] pattern
);

  logic [7:0]  dout;
  logic [7:0]  eout;
  logic [7:0]  held_data;
  logic [7:0]  held_error;

  logic [2:0]  ctle;
  logic [5:0]  tap1, tap2, trim_de, trim_ee, trim_do, trim_eo, thr;
  logic        tap2_neg, thr_neg, cal;

  // The word written after ckword falls is sent as two bytes on the next two
  // falling ckdiv edges, data in bits 15:0 and errors in bits 31:16.
  always_ff @(negedge ckdiv) begin
    if (!ckword) begin
      dout       <= tx_word[7:0];
      eout       <= tx_word[23:16];
      held_data  <= tx_word[15:8];
      held_error <= tx_word[31:24];
    end else begin
      dout <= held_data;
      eout <= held_error;
    end
  end

  kalvex_logic dut (
    .ckdiv, .rstb, .dout, .eout,
    .bus_addr, .bus_wdata, .bus_we, .bus_rdata, .ckword,
    .ctle, .tap1, .tap2, .tap2_neg, .trim_de, .trim_ee, .trim_do, .trim_eo, .thr, .thr_neg, .cal,
    .status, .pattern
  );

  assign codes = {tap2_neg, cal, thr_neg, thr, trim_eo, trim_do, trim_ee, trim_de, tap2, tap1, ctle};

endmodule
