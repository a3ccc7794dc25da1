// Phacal LMS weight engine
//
// The engine decodes both conversions of a frame as the decisions arrive, with one add or
// subtract a decision, and learns the weights from e = dB - dA - 2 a_hat. At the end of
// cycle 29 it registers DOUT, the guard's verdict and the step 2 mu e, and at the end of
// cycle 30 every learnt weight (w1 to w9) whose two decisions differed moves by that step.
// a_hat and w10 to w12 stay at their nominal values.
module phacal_lms (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               decision_strobe,
  input  logic               decision_in_b,
  input  logic [3:0]         decision_step,
  input  logic               decision_high,
  input  logic               frame_done,
  input  logic               warmed_up,
  input  logic [11:0]        code_a,
  input  logic [11:0]        code_b,
  input  logic               frame_cal,
  input  logic               frame_single,
  input  logic [3:0]         mu_shift,
  input  logic [3:0]         weight_select,
  input  logic               weight_write,
  input  logic signed [25:0] weight_data,
  output logic signed [25:0] weight_read,
  output logic signed [9:0]  dout
);

`include "phacal_weights.svh"

  localparam int Decisions = 12;
  localparam int Learned   = 9;
  localparam int SumWidth  = 30;
  localparam int StepWidth = 34;

  localparam logic signed [SumWidth-1:0] TwoAHat = SumWidth'(NominalAHat) <<< 1;
  localparam logic signed [25:0] WeightMax = {1'b0, {25{1'b1}}};
  localparam logic signed [25:0] WeightMin = {1'b1, {25{1'b0}}};

  logic signed [25:0] weight [Decisions];
  logic signed [SumWidth-1:0] sum_a, sum_b, weight_sum;

  // weight of the decision in hand
  logic signed [25:0] selected;
  logic signed [SumWidth-1:0] term;
  logic first;

  assign selected = weight[decision_step];
  assign term     = decision_high ? SumWidth'(selected) : -SumWidth'(selected);
  assign first    = (decision_step == 4'd0);

  // error, step and DOUT of the finished frame
  logic signed [SumWidth+1:0]  error;
  logic signed [StepWidth-1:0] doubled, half, step_value;
  logic [3:0] shift;
  logic signed [SumWidth:0]    sum_ab, rounded_out;

  assign error      = (SumWidth+2)'(sum_b) - (SumWidth+2)'(sum_a) - (SumWidth+2)'(TwoAHat);
  assign doubled    = StepWidth'(error) <<< 1;
  assign shift      = (mu_shift < 4'd5) ? 4'd5 : mu_shift;
  assign half       = StepWidth'(1) <<< (shift - 4'd1);
  assign step_value = (doubled + half) >>> shift;

  assign sum_ab      = (SumWidth+1)'(sum_a) + (SumWidth+1)'(sum_b);
  assign rounded_out = (sum_ab + (SumWidth+1)'(1 <<< 16)) >>> 17;

  // guard: both conversions clear of the range ends by 2 a_hat + w12, and neither led by
  // three equal decisions
  logic signed [SumWidth-1:0] limit, magnitude_a, magnitude_b;
  logic near_end, leading_equal, accept;

  assign limit         = weight_sum - TwoAHat - SumWidth'(weight[Decisions-1]);
  assign magnitude_a   = sum_a[SumWidth-1] ? -sum_a : sum_a;
  assign magnitude_b   = sum_b[SumWidth-1] ? -sum_b : sum_b;
  assign near_end      = (magnitude_a >= limit) || (magnitude_b >= limit);
  assign leading_equal = (code_a[11:9] == 3'b000) || (code_a[11:9] == 3'b111) ||
                         (code_b[11:9] == 3'b000) || (code_b[11:9] == 3'b111);
  assign accept        = frame_cal && warmed_up && !near_end && !leading_equal;

  // decoding as the decisions arrive
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum_a      <= '0;
      sum_b      <= '0;
      weight_sum <= '0;
    end else if (decision_strobe) begin
      if (decision_in_b || frame_single) begin
        sum_b <= (first ? (frame_single ? TwoAHat : '0) : sum_b) + term;
      end
      if (!decision_in_b) begin
        sum_a      <= (first ? '0 : sum_a) + term;
        weight_sum <= (first ? '0 : weight_sum) + SumWidth'(selected);
      end
    end
  end

  // Clock gates. The step and DOUT load once a frame and the weights at most once a frame or
  // on a register-port write, so their flops only see the edges where they can load. Both
  // gates stay open in reset: a reset held low from time 0 has no falling edge, and
  // simulators then apply it only on a clock edge.
  logic frame_clk, weight_clk;
  logic update_pending;
  logic signed [StepWidth-1:0] update_step;

  phacal_clock_gate frame_gate (.clk, .enable(frame_done || !rst_n), .gated_clk(frame_clk));
  phacal_clock_gate weight_gate (.clk, .enable(update_pending || weight_write || !rst_n),
                                 .gated_clk(weight_clk));

  // step, verdict and DOUT at the end of cycle 29
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) update_pending <= 1'b0;
    else        update_pending <= frame_done && accept;
  end

  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) begin
      update_step <= '0;
      dout        <= '0;
    end else if (frame_done) begin
      update_step <= step_value;
      if (rounded_out > 511)       dout <= 10'sd511;
      else if (rounded_out < -512) dout <= -10'sd512;
      else                         dout <= rounded_out[9:0];
    end
  end

  // weights: the update in cycle 30, and the register port, which wins over the update
  always_ff @(posedge weight_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < Decisions; k++) weight[k] <= $signed(NominalWeights[26*k +: 26]);
    end else begin
      for (int k = 0; k < Decisions; k++) begin
        logic signed [StepWidth-1:0] moved;
        logic bit_a, bit_b;
        bit_a = code_a[Decisions-1-k];
        bit_b = code_b[Decisions-1-k];
        moved = StepWidth'(weight[k]);
        if (bit_b && !bit_a)      moved = moved - update_step;
        else if (bit_a && !bit_b) moved = moved + update_step;

        if (weight_write && weight_select == 4'(k)) begin
          weight[k] <= weight_data;
        end else if (update_pending && bit_a != bit_b && k < Learned) begin
          if (moved > StepWidth'(WeightMax))      weight[k] <= WeightMax;
          else if (moved < StepWidth'(WeightMin)) weight[k] <= WeightMin;
          else                                    weight[k] <= moved[25:0];
        end
      end
    end
  end

  assign weight_read = (weight_select < 4'(Decisions)) ? weight[weight_select] : '0;

endmodule
