// Two registers and an inverter, the known case for flow/timing.tcl
module phacal_controller (clk, d, q);
  input clk, d;
  output q;
  wire launched, inverted;
  sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk), .D(d), .Q(launched));
  sky130_fd_sc_hd__inv_1 invert (.A(launched), .Y(inverted));
  sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk), .D(inverted), .Q(q));
endmodule
