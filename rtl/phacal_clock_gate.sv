// Latch-based clock gate, the kit's integrated gate in the flow
module phacal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef PHACAL_KIT_CLOCK_GATE
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  // The latch is open while clk is low, so the enable that reaches the rising edge is the one
  // that was settled before it, and a change after the edge cannot cut the pulse short.
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
