// Reset test of the controller in Icarus: no output may be X or Z once reset is asserted
`timescale 1ns/1ps

module reset_test;

  localparam int CheckedFrames = 4;
  localparam int FrameCycles = 32;
  localparam int ShownMisses = 10;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp_p = 1'b0;
  logic cmp_n = 1'b1;
  logic cal_en = 1'b1;
  logic single = 1'b0;
  logic [3:0] mu_shift = 4'd7;
  logic [3:0] weight_select = 4'd0;
  logic weight_write = 1'b0;
  logic signed [25:0] weight_data = '0;
  logic signed [25:0] weight_read;
  logic sample, preamp_en, cmp_en, inj_p, inj_n, valid;
  logic [10:0] dac_p, dac_n;
  logic [11:0] code_a, code_b;
  logic signed [9:0] dout;

  phacal_controller dut (
    .clk, .rst_n, .cmp_p, .cmp_n, .cal_en, .single, .mu_shift,
    .weight_select, .weight_write, .weight_data, .weight_read,
    .sample, .preamp_en, .cmp_en, .dac_p, .dac_n, .inj_p, .inj_n,
    .code_a, .code_b, .dout, .valid
  );

  always #62.5 clk = !clk;

  // comparator stand-in: a 16-bit LFSR gives each decision, and the mode inputs move with
  // it, cal_en high three cycles in four
  logic [15:0] lfsr = 16'hACE1;
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp_p <= lfsr[0];
    cmp_n <= !lfsr[0];
    cal_en <= lfsr[3] | lfsr[7];
    single <= lfsr[11];
  end

  // the register port walks through every weight
  always @(posedge clk) weight_select <= (weight_select == 4'd11) ? 4'd0 : weight_select + 4'd1;

  int unknown_outputs = 0;
  int shown = 0;
  bit checking = 1'b0;
  string phase_name;

  task automatic check_outputs(string edge_name);
    logic [127:0] outputs;
    outputs = {weight_read, sample, preamp_en, cmp_en, dac_p, dac_n, inj_p, inj_n,
               code_a, code_b, dout, valid};
    if (^outputs === 1'bx) begin
      unknown_outputs++;
      if (shown < ShownMisses)
        $display("miss: %s, %s edge at %0.1f ns: unknown output bits %b", phase_name, edge_name,
                 $realtime, outputs);
      shown++;
    end
  endtask

  always @(posedge clk) if (checking) begin #1 check_outputs("rising"); end
  always @(negedge clk) if (checking) begin #1 check_outputs("falling"); end

  // Frame cycle of the sequencer after the rising edge, for placing the later resets
  task automatic wait_for_cycle(int cycle, real offset_ns);
    do @(posedge clk); while (dut.sequencer.cycle != 5'(cycle - 1));
    #(offset_ns);
  endtask

  task automatic release_and_check(string name);
    phase_name = name;
    checking = 1'b1;
    repeat (3) @(posedge clk);
    #17 rst_n = 1'b1;
    repeat (CheckedFrames * FrameCycles) @(posedge clk);
  endtask

  initial begin
    // asserted before the first clock edge, from an unknown level
    #0.5 rst_n = 1'b0;
    release_and_check("reset before the first clock edge");

    wait_for_cycle(10, 30.0);
    rst_n = 1'b0;
    release_and_check("reset in cycle 10 of conversion A");

    wait_for_cycle(22, 80.0);
    rst_n = 1'b0;
    release_and_check("reset in cycle 22 of conversion B");

    wait_for_cycle(30, 40.0);
    rst_n = 1'b0;
    release_and_check("reset in update cycle 30");

    wait_for_cycle(29, 100.0);
    rst_n = 1'b0;
    release_and_check("reset in update cycle 29");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
