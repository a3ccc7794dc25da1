// Clock gate test: an enable from a flop every fourth cycle, and a pulse on the enable while
// the clock is high, which must not pass
`timescale 1ns/1ps
module clock_gate_tb;
  logic clk = 1'b0;
  logic enable = 1'b0;
  logic pulse = 1'b0;
  logic gated_clk;
  int count = 0;
  int edges = 0;
  int loaded = -1;

  phacal_clock_gate gate (.clk, .enable(enable || pulse), .gated_clk);

  always #5 clk = !clk;

  always @(posedge clk) begin
    count <= count + 1;
    enable <= (count % 4 == 2);
  end

  always @(posedge gated_clk) begin
    edges <= edges + 1;
    loaded <= count;
  end

  initial begin
    repeat (10) begin
      @(posedge clk);
      #1 pulse = 1'b1;
      #2 pulse = 1'b0;
    end
  end

  initial begin
    #400;
    $display("edges = %0d", edges);
    $display("loaded = %0d", loaded);
    $finish;
  end
endmodule
