// Wrapper of the controller for ngspice's d_cosim
`timescale 1ns/1ps

// d_cosim's Verilator shim tests output bits with a 32-bit shift, so no vector may be
// wider than 32 bits. The Makefile checks that vlnggen kept the port order below.
module phacal_cosim (
  input  wire [5:0]  in_vec,
  output wire [27:0] control_vec,
  output wire [23:0] code_vec,
  output wire [9:0]  dout_vec
);

  // mu = 2^-7, the design's default (controller notes, section Step size)
  localparam [3:0] DefaultMuShift = 4'd7;

  wire        sample, preamp_en, cmp_en, inj_p, inj_n, valid;
  wire [10:0] dac_p, dac_n;
  wire [11:0] code_a, code_b;
  wire [25:0] weight_read;

  phacal_controller controller (
    .clk(in_vec[0]), .rst_n(in_vec[1]), .cmp_p(in_vec[2]), .cmp_n(in_vec[3]),
    .cal_en(in_vec[4]), .single(in_vec[5]), .mu_shift(DefaultMuShift),
    .weight_select(4'd0), .weight_write(1'b0), .weight_data(26'd0), .weight_read(weight_read),
    .sample(sample), .preamp_en(preamp_en), .cmp_en(cmp_en),
    .dac_p(dac_p), .dac_n(dac_n), .inj_p(inj_p), .inj_n(inj_n),
    .code_a(code_a), .code_b(code_b), .dout(dout_vec), .valid(valid)
  );

  assign control_vec = {valid, inj_n, inj_p, dac_n, dac_p, cmp_en, preamp_en, sample};
  assign code_vec    = {code_b, code_a};

  // the register port is not used in the converter
  wire unused = ^weight_read;

endmodule
