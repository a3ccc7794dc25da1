// Phacal controller top
//
// The reset is asserted asynchronously and released on a rising edge of CLK through two
// flops. The sequencer drives the sampler, the DAC and the comparator enables and hands each
// decision to the LMS engine, which decodes both conversions, learns the weights and gives
// DOUT. VALID marks each frame's DOUT and raw codes from the second frame after reset on,
// since the first frame may sample before the analog blocks have settled. SINGLE and CAL_EN
// reach the engine through the sequencer's frame mode, registered once a frame.
module phacal_controller (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cmp_p,
  input  logic               cmp_n,
  input  logic               cal_en,
  input  logic               single,
  input  logic        [3:0]  mu_shift,
  input  logic        [3:0]  weight_select,
  input  logic               weight_write,
  input  logic signed [25:0] weight_data,
  output logic signed [25:0] weight_read,
  output logic               sample,
  output logic               preamp_en,
  output logic               cmp_en,
  output logic        [10:0] dac_p,
  output logic        [10:0] dac_n,
  output logic               inj_p,
  output logic               inj_n,
  output logic        [11:0] code_a,
  output logic        [11:0] code_b,
  output logic signed [9:0]  dout,
  output logic               valid
);

  logic [1:0] reset_sync;
  logic       rst_n_sync;
  logic       frame_done;
  logic       frame_cal, frame_single;
  logic       warmed_up;
  logic       decision_strobe, decision_in_b, decision_high;
  logic [3:0] decision_step;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_n_sync = reset_sync[1];

  phacal_sequencer sequencer (
    .clk, .rst_n(rst_n_sync), .cmp_p, .cmp_n, .cal_en, .single, .frame_cal, .frame_single,
    .sample, .preamp_en, .cmp_en, .dac_p, .dac_n, .inj_p, .inj_n,
    .code_a, .code_b, .frame_done,
    .decision_strobe, .decision_in_b, .decision_step, .decision_high
  );

  phacal_lms lms (
    .clk, .rst_n(rst_n_sync),
    .decision_strobe, .decision_in_b, .decision_step, .decision_high,
    .frame_done, .warmed_up, .code_a, .code_b,
    .frame_cal, .frame_single, .mu_shift, .weight_select, .weight_write,
    .weight_data, .weight_read, .dout
  );

  // first frame is a warm-up
  always_ff @(posedge clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      warmed_up <= 1'b0;
      valid     <= 1'b0;
    end else begin
      valid <= frame_done && warmed_up;
      if (frame_done) warmed_up <= 1'b1;
    end
  end

endmodule
