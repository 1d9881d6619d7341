module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  // the kit's integrated gate, so that the tree builder and timing see a clock gate
  ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(enable), .SE(1'b0), .GCLK(gated));
`else
  logic open;

  always_latch begin
    if (!clk) open = enable;
  end
  assign gated = clk & open;
`endif

endmodule
