// Phacal conversion sequencer
//
// Runs the 32-cycle frame (track, hold, conversion A, restore, conversion B, update) on the
// rising edge of CLK, and takes each decision from the comparator on the falling edge, where
// it also switches the matching capacitor, so the DAC settles and the comparator enable
// changes while CLK is low. The preamplifier tail runs only in the low half of a cycle that
// ends in a decision. CAL_EN and SINGLE are registered at the end of cycle 31 and hold for
// the next frame, in which single mode skips conversion B.
module phacal_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp_p,
  input  logic        cmp_n,
  input  logic        cal_en,
  input  logic        single,
  output logic        frame_cal,
  output logic        frame_single,
  output logic        sample,
  output logic        preamp_en,
  output logic        cmp_en,
  output logic [10:0] dac_p,
  output logic [10:0] dac_n,
  output logic        inj_p,
  output logic        inj_n,
  output logic [11:0] code_a,
  output logic [11:0] code_b,
  output logic        frame_done,
  output logic        decision_strobe,
  output logic        decision_in_b,
  output logic [3:0]  decision_step,
  output logic        decision_high
);

  localparam int unsigned LastTrack  = 2;
  localparam int unsigned Hold       = 3;
  localparam int unsigned FirstA     = 4;
  localparam int unsigned LastA      = 15;
  localparam int unsigned FirstB     = 17;
  localparam int unsigned LastB      = 28;
  localparam int unsigned Update     = 29;

  logic [4:0]  cycle;
  logic [11:0] bits_a, bits_b;
  logic        codes_due, code_clk;

  assign codes_due = (cycle == 5'(Update - 1));

  // mode of the next frame, taken once so that no frame or update mixes the two modes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_cal    <= 1'b0;
      frame_single <= 1'b0;
    end else if (cycle == 5'd31) begin
      frame_cal    <= cal_en;
      frame_single <= single && !cal_en;
    end
  end

  // frame counter and sampling on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      sample     <= 1'b1;
      frame_done <= 1'b0;
    end else begin
      cycle      <= cycle + 5'd1;
      sample     <= (cycle == 5'd31) || (cycle < 5'(LastTrack));
      frame_done <= codes_due;
    end
  end

  // The raw codes load once a frame, so they get their own clock gate, open in reset as the
  // engine's are.
  phacal_clock_gate code_gate (.clk, .enable(codes_due || !rst_n), .gated_clk(code_clk));

  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n) begin
      code_a <= '0;
      code_b <= '0;
    end else if (codes_due) begin
      code_a <= bits_a;
      code_b <= frame_single ? '0 : bits_b;
    end
  end

  // decisions and DAC switching on the falling edge
  logic deciding_a, deciding_b, decision, decides_next;
  logic [3:0] step;

  assign deciding_a = (cycle >= 5'(FirstA)) && (cycle <= 5'(LastA));
  assign deciding_b = (cycle >= 5'(FirstB)) && (cycle <= 5'(LastB)) && !frame_single;
  assign step       = deciding_a ? 4'(cycle - 5'(FirstA)) : 4'(cycle - 5'(FirstB));

  // A latch left undecided (both outputs equal) counts as a low decision.
  assign decision   = cmp_p & ~cmp_n;

  // the rising edge that ends this cycle takes a decision
  assign decides_next = ((cycle >= 5'(Hold)) && (cycle < 5'(LastA))) ||
                        ((cycle >= 5'(FirstB - 1)) && (cycle < 5'(LastB)) && !frame_single);

  // preamp_en rises on the falling edge before each decision and falls on the rising edge
  // that takes it. It is the XOR of one flop on each edge, so only one of its inputs moves
  // at a time and it cannot glitch. The latch decides within a few ns of that rising edge,
  // well before the preamplifier outputs have collapsed.
  logic tail_on_edge, tail_off_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tail_off_edge <= 1'b0;
    else        tail_off_edge <= tail_on_edge;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) tail_on_edge <= 1'b0;
    else        tail_on_edge <= decides_next ? ~tail_off_edge : tail_off_edge;
  end

  assign preamp_en = tail_on_edge ^ tail_off_edge;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_en <= 1'b0;
      dac_p  <= '0;
      dac_n  <= '0;
      inj_p  <= 1'b0;
      inj_n  <= 1'b0;
      bits_a <= '0;
      bits_b <= '0;
      decision_strobe <= 1'b0;
      decision_in_b   <= 1'b0;
      decision_step   <= '0;
      decision_high   <= 1'b0;
    end else begin
      // The first tail pulse starts half a cycle after the hold edge, once the switches are
      // surely open, so that the pair's channel charge never reaches the sampled input.
      cmp_en <= decides_next;

      if (cycle == 5'(Hold)) begin
        inj_p <= 1'b1;
      end

      decision_strobe <= deciding_a || deciding_b;

      if (deciding_a || deciding_b) begin
        decision_in_b <= deciding_b;
        decision_step <= step;
        decision_high <= decision;
        if (deciding_a) bits_a[4'd11 - step] <= decision;
        else            bits_b[4'd11 - step] <= decision;

        // the higher side's capacitor falls; the twelfth decision switches nothing
        if (step < 4'd11) begin
          if (decision) dac_p[step] <= 1'b1;
          else          dac_n[step] <= 1'b1;
        end
      end

      // restore for conversion B, then for tracking
      if (cycle == 5'(LastA)) begin
        dac_p <= '0;
        dac_n <= '0;
        if (!frame_single) begin
          inj_p <= 1'b0;
          inj_n <= 1'b1;
        end
      end
      if (cycle == 5'(LastB)) begin
        dac_p <= '0;
        dac_n <= '0;
        inj_p <= 1'b0;
        inj_n <= 1'b0;
      end
    end
  end

endmodule
