// Workload for the power figure: the routed controller with a pseudo-random comparator
`timescale 1ns / 1ps
module activity_tb;

  parameter integer FRAMES = 200;

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg cmp_p = 1'b0;
  reg cmp_n = 1'b0;
  reg [31:0] lfsr = 32'h5eed_1234;

  wire sample, preamp_en, cmp_en, inj_p, inj_n, valid;
  wire [10:0] dac_p, dac_n;
  wire [11:0] code_a, code_b;
  wire [9:0] dout;
  wire [25:0] weight_read;

  phacal_controller dut (
    .clk(clk), .rst_n(rst_n), .cmp_p(cmp_p), .cmp_n(cmp_n),
    .sample(sample), .preamp_en(preamp_en), .cmp_en(cmp_en),
    .dac_p(dac_p), .dac_n(dac_n), .inj_p(inj_p), .inj_n(inj_n),
    .code_a(code_a), .code_b(code_b), .dout(dout), .valid(valid),
    .cal_en(1'b1), .single(1'b0), .mu_shift(4'd7), .weight_select(4'd0), .weight_write(1'b0),
    .weight_data(26'd0), .weight_read(weight_read)
  );

  // 8 MHz
  always #62.5 clk = ~clk;

  // SR latch: a new decision 3 ns after each enabled rising edge, held otherwise
  always @(posedge clk) begin
    if (cmp_en) begin
      lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      #3 cmp_p = lfsr[0];
      cmp_n = ~lfsr[0];
    end
  end

  integer frames = 0;
  integer unknown = 0;

  always @(negedge clk) begin
    if (rst_n && ^{sample, preamp_en, cmp_en, dac_p, dac_n, inj_p, inj_n, code_a, code_b, dout, weight_read, valid} === 1'bx)
      unknown = unknown + 1;
    if (valid) frames = frames + 1;
  end

  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #300 rst_n = 1'b1;
    repeat (32 * FRAMES) @(posedge clk);
    #1;
    $display("activity: frames = %0d, unknown = %0d", frames, unknown);
    $finish;
  end

endmodule
