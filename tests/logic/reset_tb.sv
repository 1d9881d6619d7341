`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_PERIOD = 320;

  logic        ckdiv = 1'b0;
  logic        running = 1'b1;
  logic        rstb;
  logic [7:0]  dout = '0;
  logic [7:0]  eout = '0;
  logic [4:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  logic        bus_we = 1'b0;

  logic [31:0] bus_rdata;
  logic        ckword;
  logic [2:0]  ctle;
  logic [5:0]  tap1, tap2, trim_de, trim_ee, trim_do, trim_eo, thr;
  logic        thr_neg, cal;
  logic [3:0]  status;
  logic [15:0] pattern;

  kalvex_logic dut (
    .ckdiv, .rstb, .dout, .eout,
    .bus_addr, .bus_wdata, .bus_we, .bus_rdata, .ckword,
    .ctle, .tap1, .tap2, .trim_de, .trim_ee, .trim_do, .trim_eo, .thr, .thr_neg, .cal,
    .status, .pattern
  );

  always #HALF_PERIOD if (running) ckdiv = !ckdiv;

  // every output bit, one vector
  wire [113:0] outputs = {bus_rdata, ckword, ctle, tap1, tap2, trim_de, trim_ee, trim_do, trim_eo,
                          thr, thr_neg, cal, status, pattern};

  logic [113:0] unknown;

  function automatic logic [113:0] unknown_bits(logic [113:0] value);
    logic [113:0] flags;
    for (int index = 0; index < $bits(value); index++)
      flags[index] = $isunknown(value[index]);
    return flags;
  endfunction

  // the data words change on falling ckdiv edges, as the demux drives them
  always @(negedge ckdiv) begin
    dout <= {dout[6:0], !dout[7]};
    eout <= {eout[6:0], dout[7]};
  end

  initial begin
    rstb = 1'b0;
    repeat (8) @(posedge ckdiv);
    unknown = unknown_bits(outputs);

    // release between clock edges with ckdiv running
    #(HALF_PERIOD / 2);
    rstb = 1'b1;
    repeat (32) @(posedge ckdiv);
    #(HALF_PERIOD / 2);
    unknown = unknown | unknown_bits(outputs);

    // again with ckdiv stopped at the release, as when the divider starts late
    rstb = 1'b0;
    @(negedge ckdiv);
    running = 1'b0;
    #(4 * HALF_PERIOD);
    rstb = 1'b1;
    #(4 * HALF_PERIOD);
    unknown = unknown | unknown_bits(outputs);
    running = 1'b1;
    repeat (32) @(posedge ckdiv);
    #(HALF_PERIOD / 2);
    unknown = unknown | unknown_bits(outputs);

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
