// Self-checking bench of the controller around the real-number model
`timescale 1ns/1ps

module logic_bench;

`include "phacal_weights.svh"

  localparam real  Lsb = 2.4 / 1024.0;
  localparam real  Fraction = 65536.0;
  localparam real  FullScale = 1.2;
  localparam real  CommonMode = 0.6;
  localparam int   Decisions = 12;
  localparam int   LearnedWeights = 9;
  localparam int   DefaultMuShift = 7;
  localparam int   SmallestMuShift = 5;
  localparam int   ShownMisses = 5;
  localparam real  SineCycles = 0.0123457;

  // frame counts
  localparam int   ReferenceDcFrames = 100;
  localparam int   DcLevels = 20;
  localparam int   ReferenceSineFrames = 6000;
  localparam int   FreezeEvery = 3;
  localparam int   ModeSteadyFrames = 100;
  localparam int   ModeTransitions = 6;
  localparam int   ConvergenceMuShift = 5;
  localparam int   SettlingFrames = 40000;
  localparam int   AveragedFrames = 20000;
  localparam int   OverRangeFrames = 50;
  localparam int   FullScaleFrames = 5000;
  localparam int   DriftStride = 50000;
  localparam int   DriftCheckpoints = 8;
  localparam int   SweepFrames = 100000;
  localparam int   SweepBlock = 2000;
  localparam real  OverRange [2] = '{1.25, -1.25};

  // convergence tolerance of each weight in LSB, derived in the controller notes (Benches)
  localparam real  Tolerance = 0.1;

  // controller and model
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_en = 1'b0;
  logic single = 1'b0;
  logic [3:0] mu_shift = 4'(DefaultMuShift);
  logic [3:0] weight_select = '0;
  logic weight_write = 1'b0;
  logic signed [25:0] weight_data = '0;
  logic signed [25:0] weight_read;
  logic sample, preamp_en, cmp_en, inj_p, inj_n, valid;
  logic [10:0] dac_p, dac_n;
  logic [11:0] code_a, code_b;
  logic signed [9:0] dout;
  logic model_p, model_n, cmp_p, cmp_n;
  real vin_p = CommonMode;
  real vin_n = CommonMode;

  // a forced pattern stands in for the comparator in the clipped-pattern vector
  logic forcing = 1'b0;
  logic forced_high = 1'b0;
  assign cmp_p = forcing ? forced_high : model_p;
  assign cmp_n = forcing ? !forced_high : model_n;

  phacal_controller dut (
    .clk, .rst_n, .cmp_p, .cmp_n, .cal_en, .single, .mu_shift,
    .weight_select, .weight_write, .weight_data, .weight_read,
    .sample, .preamp_en, .cmp_en, .dac_p, .dac_n, .inj_p, .inj_n,
    .code_a, .code_b, .dout, .valid
  );

  phacal_analog model (
    .clk, .sample, .preamp_en, .cmp_en, .dac_p, .dac_n, .inj_p, .inj_n,
    .vin_p, .vin_n, .cmp_p(model_p), .cmp_n(model_n)
  );

  always #62.5 clk = !clk;

  // frame phase, known from VALID, which is high in cycle 30
  int phase = 0;
  always @(posedge clk) phase <= valid ? 31 : (phase + 1) % 32;

  // Frame mode as the controller must register it at the end of cycle 31. Until the first
  // VALID of a run the phase is not known, and start_run sets the mode from the held inputs.
  bit phase_known = 0;
  bit mode_cal = 0;
  bit mode_single = 0;
  always @(posedge clk) begin
    if (valid) phase_known <= 1;
    if (phase_known && phase == 31) begin
      mode_cal <= cal_en;
      mode_single <= single && !cal_en;
    end
  end

  // conversion B as the frame ran it, sampled 2 ns after every edge
  bit watched = 0;
  bit enables_seen, plates_switched, injection_single, injection_double;
  always @(clk) begin
    #2;
    if (phase == 0) begin
      watched = phase_known;
      enables_seen = 0;
      plates_switched = 0;
      injection_single = 1;
      injection_double = 1;
    end
    if (phase >= 16 && phase <= 28 && (cmp_en || preamp_en)) enables_seen = 1;
    if (phase >= 17 && phase <= 27) begin
      if (dac_p != '0 || dac_n != '0) plates_switched = 1;
      if (!(inj_p && !inj_n)) injection_single = 0;
      if (!(!inj_p && inj_n)) injection_double = 0;
    end
  end

  logic [11:0] pattern_a = '0, pattern_b = '0;
  always @(posedge clk) begin
    #1;
    if (phase >= 4 && phase <= 15)       forced_high = pattern_a[11 - (phase - 4)];
    else if (phase >= 17 && phase <= 28) forced_high = pattern_b[11 - (phase - 17)];
  end

  // reference LMS: its own fixed-point copy of the weights, updated from the raw codes
  longint reference [1:Decisions];
  longint a_hat;
  int     reference_mu;

  function automatic longint floor_divide(longint value, int bits);
    longint divisor = longint'(1) << bits;
    longint quotient = value / divisor;
    if (value % divisor != 0 && value < 0) quotient -= 1;
    return quotient;
  endfunction

  function automatic longint decode(logic [11:0] code);
    longint sum = 0;
    for (int k = 1; k <= Decisions; k++)
      sum += code[Decisions - k] ? reference[k] : -reference[k];
    return sum;
  endfunction

  function automatic bit leading_equal(logic [11:0] code);
    return code[11] == code[10] && code[10] == code[9];
  endfunction

  // DOUT is (dA + dB)/2, or dA + a_hat in a single-mode frame, rounded with halves up
  function automatic int expected_dout(logic [11:0] a, logic [11:0] b, bit single_frame);
    longint doubled = single_frame ? 2 * (decode(a) + a_hat) : decode(a) + decode(b);
    longint rounded = floor_divide(doubled + (longint'(1) << 16), 17);
    if (rounded > 511) return 511;
    if (rounded < -512) return -512;
    return int'(rounded);
  endfunction

  // one frame of the reference; returns whether it updated
  function automatic bit reference_frame(logic [11:0] a, logic [11:0] b, bit learning);
    longint sum_a = decode(a);
    longint sum_b = decode(b);
    longint total = 0;
    longint limit, error, step;
    for (int k = 1; k <= Decisions; k++) total += reference[k];
    limit = total - 2 * a_hat - reference[Decisions];
    if (!learning || leading_equal(a) || leading_equal(b)) return 0;
    if (sum_a >= limit || -sum_a >= limit || sum_b >= limit || -sum_b >= limit) return 0;
    error = sum_b - sum_a - 2 * a_hat;
    step = floor_divide(2 * error + (reference_mu > 0 ? longint'(1) << (reference_mu - 1) : 0),
                        reference_mu);
    for (int k = 1; k <= LearnedWeights; k++) begin
      bit bit_a = a[Decisions - k];
      bit bit_b = b[Decisions - k];
      if (bit_b && !bit_a) reference[k] -= step;
      if (bit_a && !bit_b) reference[k] += step;
      if (reference[k] > 33554431) reference[k] = 33554431;
      if (reference[k] < -33554432) reference[k] = -33554432;
    end
    return 1;
  endfunction

  // counts
  int reference_failures = 0;
  int convergence_failures = 0;
  int clipping_failures = 0;
  int drift_failures = 0;
  int dout_failures = 0;
  int mode_failures = 0;
  int shown [string];

  task automatic miss(string group, string text);
    if (!shown.exists(group)) shown[group] = 0;
    if (shown[group] < ShownMisses) $display("miss: %s: %s", group, text);
    else if (shown[group] == ShownMisses) $display("miss: %s: further misses not shown", group);
    shown[group]++;
  endtask

  // input of each frame, applied at the VALID before it, five cycles before sample falls
  typedef enum {DcInput, SineInput, PatternInput} input_kind;
  input_kind kind = DcInput;
  real dc_volts = 0.0;
  real sine_volts = 0.0;
  real sine_cycles = 0.0;
  int  frame_index;
  logic [11:0] patterns_a [$], patterns_b [$];

  function automatic real volts_at(int index);
    if (kind == SineInput) return sine_volts * $sin(6.283185307179586 * sine_cycles * index);
    if (kind == DcInput) return dc_volts;
    return 0.0;
  endfunction

  task automatic apply_input(int index);
    real volts = volts_at(index);
    vin_p = CommonMode + volts / 2.0;
    vin_n = CommonMode - volts / 2.0;
    if (kind == PatternInput && index < patterns_a.size()) begin
      pattern_a = patterns_a[index];
      pattern_b = patterns_b[index];
    end
  endtask

  // state of one run
  longint rtl_weight [1:Decisions];
  longint previous_weight [1:Decisions];
  real    weight_mean [1:Decisions];
  int     mean_frames;
  string  run_name;
  int     last_moves;

  task automatic read_weights();
    for (int k = 1; k <= Decisions; k++) begin
      @(posedge clk);
      weight_select <= 4'(k - 1);
      @(negedge clk);
      rtl_weight[k] = longint'(weight_read);
    end
  endtask

  // Resets the controller with the input of frame 0 applied, then preloads every weight
  // whose factor is not 1 through the register port during the warm-up frame.
  task automatic start_run(string name, int shift, bit learning, real factor[1:Decisions]);
    run_name = name;
    // steps larger than 2^-5 are taken as 2^-5
    reference_mu = (shift < SmallestMuShift) ? SmallestMuShift : shift;
    a_hat = longint'(NominalAHat);
    frame_index = 0;
    apply_input(0);
    rst_n <= 1'b0;
    mu_shift <= 4'(shift);
    cal_en <= learning;
    repeat (2) @(posedge clk);
    phase_known = 0;
    mode_cal = learning;
    mode_single = single && !learning;
    #10 rst_n <= 1'b1;
    repeat (3) @(posedge clk);
    for (int k = 1; k <= Decisions; k++) begin
      reference[k] = longint'($signed(NominalWeights[26 * (k - 1) +: 26]));
      if (factor[k] != 1.0) begin
        reference[k] = longint'($rtoi(real'(reference[k]) * factor[k]));
        // The port changes 1 ns after the edge, as from a host flop. The weight flops sit
        // behind a clock gate, and Verilator runs the bench's writes ahead of them.
        @(posedge clk);
        #1;
        weight_select <= 4'(k - 1);
        weight_data <= 26'(reference[k]);
        weight_write <= 1'b1;
        @(posedge clk);
        #1 weight_write <= 1'b0;
      end
      previous_weight[k] = reference[k];
    end
    mean_frames = 0;
    for (int k = 1; k <= Decisions; k++) weight_mean[k] = 0.0;
  endtask

  // Runs frames and checks each against the reference and DOUT. With check_clipping, a
  // frame counts as clipped when either conversion's input lies beyond what the model's
  // DAC can cancel, or when it was a forced pattern, and then no weight may move.
  // With freeze_every, cal_en falls in the update cycle (30) of every freeze_every-th frame
  // and rises again in cycle 30 of the next. The frame in which it falls still updates,
  // because its mode was registered at the end of cycle 31 before it, and only the next
  // frame may not. The first frame of a run is left alone, because the frame phase is only
  // known once VALID has been seen.
  task automatic run_frames(int frames, int mean_from, bit check_clipping, bit check_moves = 0,
                            int freeze_every = 0);
    int updates = 0;
    int moves = 0;
    int clipped_frames = 0;
    real range_volts = 0.0;
    for (int k = 1; k < Decisions; k++) range_volts += model.true_weight[k] * Lsb;
    for (int n = 0; n < frames; n++) begin
      logic [11:0] a, b;
      int seen_dout, wanted_dout;
      bit moved, differs, clipped, learning, single_frame;
      real volts;

      if (freeze_every > 0 && n > 0) begin
        @(posedge clk iff phase == 29);
        #1 cal_en = (n % freeze_every != 1);
      end

      @(posedge clk iff valid);
      a = code_a;
      b = code_b;
      seen_dout = int'(dout);
      learning = mode_cal;
      single_frame = mode_single;
      if (watched) check_mode(single_frame, b);
      volts = volts_at(frame_index);
      frame_index++;
      apply_input(frame_index);

      wanted_dout = expected_dout(a, b, single_frame);
      if (seen_dout != wanted_dout) begin
        dout_failures++;
        miss("dout", $sformatf("%s frame %0d: DOUT %0d, codes %03h %03h decode to %0d in %s mode",
             run_name, frame_index, seen_dout, a, b, wanted_dout, single_frame ? "single" : "double"));
      end

      if (reference_frame(a, b, learning)) updates++;
      read_weights();

      moved = 0;
      differs = 0;
      for (int k = 1; k <= Decisions; k++) begin
        if (rtl_weight[k] != previous_weight[k]) moved = 1;
        if (rtl_weight[k] != reference[k]) differs = 1;
        previous_weight[k] = rtl_weight[k];
      end
      if (moved) moves++;
      if (differs) begin
        reference_failures++;
        miss("reference", $sformatf("%s frame %0d: RTL weights differ from the reference (codes %03h %03h)",
             run_name, frame_index, a, b));
        for (int k = 1; k <= Decisions; k++) reference[k] = rtl_weight[k];
      end

      if (check_clipping) begin
        clipped = (kind == PatternInput) || (magnitude(volts) + model.a_lsb * Lsb > range_volts);
        if (kind == PatternInput && (a != pattern_seen_a(frame_index) || b != pattern_seen_b(frame_index))) begin
          clipping_failures++;
          miss("clipping", $sformatf("%s frame %0d: codes %03h %03h, not the forced pattern",
               run_name, frame_index, a, b));
        end
        if (clipped) clipped_frames++;
        if (clipped && moved) begin
          clipping_failures++;
          miss("clipping", $sformatf("%s frame %0d: a weight moved in a clipped frame (input %.4f V, codes %03h %03h)",
               run_name, frame_index, volts, a, b));
        end
      end

      if (n >= mean_from) begin
        mean_frames++;
        for (int k = 1; k <= Decisions; k++) weight_mean[k] += real'(rtl_weight[k]) / Fraction;
      end
    end

    $display("run %s: %0d frames to frame %0d, %0d updated, %0d moved a weight, %0d clipped, weight sum %.4f LSB",
             run_name, frames, frame_index, updates, moves, clipped_frames, weight_sum());
    last_moves = moves;
    // a comparison with the reference in which no weight moved has checked little
    if (check_moves && moves == 0) begin
      reference_failures++;
      miss("reference", $sformatf("%s: no weight moved", run_name));
    end
    // a clipping check that saw no clipped frame has checked nothing
    if (check_clipping && clipped_frames == 0) begin
      clipping_failures++;
      miss("clipping", $sformatf("%s: no clipped frame", run_name));
    end
  endtask

  // Conversion B of a single-mode frame is off: no comparator clock or tail in cycles 16 to 28,
  // the bottom plates stay at VREF after the restore, Ca_p stays down and Ca_n up, and code B
  // reads 0. A double frame converts B with the injection capacitors swapped.
  task automatic check_mode(bit single_frame, logic [11:0] b);
    string fault = "";
    if (single_frame) begin
      if (enables_seen) fault = "comparator clock or tail enabled in conversion B";
      else if (plates_switched) fault = "a bottom plate switched after the restore";
      else if (!injection_single) fault = "an injection capacitor moved at the restore";
      else if (b != '0) fault = $sformatf("code B %03h is not 0", b);
    end else begin
      if (!enables_seen) fault = "no comparator clock or tail in conversion B";
      else if (!plates_switched) fault = "no bottom plate switched in conversion B";
      else if (!injection_double) fault = "injection capacitors not swapped at the restore";
    end
    if (fault != "") begin
      mode_failures++;
      miss("mode", $sformatf("%s frame %0d, %s mode: %s", run_name, frame_index + 1,
           single_frame ? "single" : "double", fault));
    end
  endtask

  // the pattern that frame index - 1 forced, since each is applied one VALID ahead
  function automatic logic [11:0] pattern_seen_a(int index);
    return patterns_a[index - 1];
  endfunction

  function automatic logic [11:0] pattern_seen_b(int index);
    return patterns_b[index - 1];
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real target(int k);
    return model.true_weight[k] * (real'(NominalAHat) / Fraction) / model.a_lsb;
  endfunction

  function automatic real weight_sum();
    real sum = 0.0;
    for (int k = 1; k <= Decisions; k++) sum += real'(rtl_weight[k]) / Fraction;
    return sum;
  endfunction

  function automatic real target_sum();
    real sum = 0.0;
    for (int k = 1; k <= Decisions; k++) sum += target(k);
    return sum;
  endfunction

  real unity [1:Decisions];
  real NearEndFactor [1:Decisions];
  logic [11:0] NearEnd [2] = '{12'h9FF, 12'h600};

  task automatic use_sine(real dbfs);
    kind = SineInput;
    sine_volts = FullScale * 10.0 ** (dbfs / 20.0);
    sine_cycles = SineCycles;
  endtask

  // DC levels spread over -0.95 a to 0.95 a by the golden ratio
  function automatic real dc_level(int level);
    real position = 0.618034 * (level + 1);
    return (1.9 * (position - $floor(position)) - 0.95) * model.a_lsb * Lsb;
  endfunction

  // finding R6: the RTL against the reference LMS, with a DC input inside +/-a and a sine
  task automatic reference_group();
    // With the nominal weights, a_hat equals w6 and a fixed input repeats its codes with
    // e = 0, so the run starts with three weights off and steps through several levels.
    real factor [1:Decisions];
    int moves = 0;
    factor = unity;
    factor[1] = 1.01;
    factor[4] = 0.98;
    factor[6] = 1.02;
    kind = DcInput;
    dc_volts = dc_level(0);
    start_run("dc inside a", 5, 1, factor);
    for (int level = 0; level < DcLevels; level++) begin
      dc_volts = dc_level(level);
      run_frames(ReferenceDcFrames, ReferenceDcFrames, 0);
      moves += last_moves;
    end
    if (moves == 0) begin
      reference_failures++;
      miss("reference", "dc inside a: no weight moved at any level");
    end

    use_sine(-1.0);
    start_run("sine at -1 dBFS", DefaultMuShift, 1, unity);
    run_frames(ReferenceSineFrames, ReferenceSineFrames, 0, 1);

    // cal_en falling in the update cycle must stop that frame's update
    start_run("sine, cal_en falling in the update cycle", DefaultMuShift, 1, unity);
    run_frames(ReferenceSineFrames, ReferenceSineFrames, 0, 1, FreezeEvery);
  endtask

  // finding H1: SINGLE and CAL_EN each change in every cycle of a frame and in both
  // directions, one change a frame, and every frame must run whole in the mode registered at
  // the end of cycle 31 before it. The weights start off so that learning frames move them.
  task automatic mode_changes();
    for (int cycle = 0; cycle < 32; cycle++) begin
      for (int change = 0; change < ModeTransitions; change++) begin
        @(posedge clk iff phase == (cycle + 31) % 32);
        #1;
        case (change)
          0: single = 1'b1;
          1: cal_en = 1'b1;
          2: cal_en = 1'b0;
          3: single = 1'b0;
          4: cal_en = 1'b1;
          default: cal_en = 1'b0;
        endcase
      end
    end
  endtask

  task automatic mode_group();
    real factor [1:Decisions];
    factor = unity;
    factor[1] = 1.01;
    factor[4] = 0.98;
    factor[6] = 1.02;
    use_sine(-1.0);

    // SINGLE high with CAL_EN high converts twice and learns
    single = 1'b1;
    start_run("single and cal_en high", 5, 1, factor);
    run_frames(ModeSteadyFrames, ModeSteadyFrames, 0, 1);

    start_run("single held high", 5, 0, unity);
    run_frames(2, 2, 0);
    run_frames(ModeSteadyFrames, ModeSteadyFrames, 0);

    single = 1'b0;
    start_run("single and cal_en changing in every cycle", 5, 0, factor);
    run_frames(2, 2, 0);
    fork
      mode_changes();
    join_none
    run_frames(32 * ModeTransitions + 4, 32 * ModeTransitions + 4, 0, 1);
  endtask

  // finding S1: single weights preloaded several percent wrong must reach the true weights
  task automatic convergence_group();
    // Every run settles for several time constants of the slow mode, which carries any
    // error of the scale (a_hat/a away from 1) as well as an error of w1 to w3.
    // The last run asks for mu = 2^-2, which the engine must take as 2^-5: at 2^-2 or 2^-3
    // the loop gain near zero exceeds 2 and the weights diverge.
    int  preloaded [8] = '{1, 2, 3, 4, 6, 8, 9, 1};
    real factors [8] = '{1.03, 0.96, 1.05, 0.95, 1.06, 0.92, 1.10, 1.03};
    int  shifts [8] = '{ConvergenceMuShift, ConvergenceMuShift, ConvergenceMuShift, ConvergenceMuShift,
                        ConvergenceMuShift, ConvergenceMuShift, ConvergenceMuShift, 2};
    for (int run = 0; run < 8; run++) begin
      real factor [1:Decisions];
      factor = unity;
      factor[preloaded[run]] = factors[run];
      use_sine(-1.0);
      start_run($sformatf("w%0d at %.2f of nominal, mu_shift %0d", preloaded[run], factors[run], shifts[run]),
                shifts[run], 1, factor);
      run_frames(SettlingFrames + AveragedFrames, SettlingFrames, 0);
      for (int k = 1; k <= Decisions; k++) begin
        real mean = weight_mean[k] / mean_frames;
        real tolerance = Tolerance;
        $display("convergence %s: w%0d mean %.4f target %.4f error %.4f LSB", run_name, k, mean,
                 target(k), mean - target(k));
        if (magnitude(mean - target(k)) > tolerance) begin
          convergence_failures++;
          miss("convergence", $sformatf("%s: w%0d averages %.4f LSB over the last %0d frames, the true weight is %.4f (tolerance %.4f)",
               run_name, k, mean, mean_frames, target(k), tolerance));
        end
      end
    end
  endtask

  // finding R7: no weight may move in a clipped frame, forced or from an over-range input
  task automatic clipping_group();
    logic [11:0] forced [$] = '{12'hFFF, 12'h000, 12'hFFE, 12'h001, 12'hE00, 12'h1FF, 12'hE7F, 12'h1A5};
    logic [11:0] normal = 12'h7B3;
    kind = PatternInput;
    patterns_a = {};
    patterns_b = {};
    // the first two frames after reset are not forced yet
    patterns_a.push_back(normal);
    patterns_b.push_back(normal);
    patterns_a.push_back(normal);
    patterns_b.push_back(normal);
    foreach (forced[i]) begin
      patterns_a.push_back(forced[i]);
      patterns_b.push_back(forced[i]);
      patterns_a.push_back(forced[i]);
      patterns_b.push_back(normal);
      patterns_a.push_back(normal);
      patterns_b.push_back(forced[i]);
    end
    start_run("clipped patterns", 5, 1, unity);
    forcing = 1'b1;
    run_frames(2, 2, 0);
    run_frames(patterns_a.size() - 2, patterns_a.size(), 1);

    // With w1 to w3 preloaded near 5 LSB the range ends at about 100 LSB, so 9FF and 600
    // end within 2 a_hat + w12 of it without three equal leading decisions.
    patterns_a = {};
    patterns_b = {};
    repeat (2) begin
      patterns_a.push_back(normal);
      patterns_b.push_back(normal);
    end
    foreach (NearEnd[i]) begin
      patterns_a.push_back(NearEnd[i]);
      patterns_b.push_back(normal);
      patterns_a.push_back(normal);
      patterns_b.push_back(NearEnd[i]);
    end
    start_run("near the range end", 5, 1, NearEndFactor);
    run_frames(2, 2, 0);
    run_frames(patterns_a.size() - 2, patterns_a.size(), 1);
    forcing = 1'b0;

    kind = DcInput;
    foreach (OverRange[i]) begin
      dc_volts = OverRange[i];
      start_run($sformatf("dc at %.2f V", dc_volts), 5, 1, unity);
      run_frames(OverRangeFrames, OverRangeFrames, 1);
    end

    use_sine(0.0);
    start_run("sine at 0 dBFS", 5, 1, unity);
    run_frames(FullScaleFrames, FullScaleFrames, 1);
  endtask

  // finding R8: the scale of the weights must hold over a long run at mu = 2^-5
  task automatic drift_group();
    use_sine(-1.0);
    start_run("long run at mu 2^-5", 5, 1, unity);
    for (int checkpoint = 1; checkpoint <= DriftCheckpoints; checkpoint++) begin
      real ratio;
      run_frames(DriftStride, DriftStride, 0);
      ratio = weight_sum() / target_sum();
      $display("drift frame %0d: weight sum %.4f LSB, a_hat %.4f LSB, true sum scaled %.4f LSB, ratio %.5f",
               checkpoint * DriftStride, weight_sum(), real'(NominalAHat) / Fraction, target_sum(), ratio);
      if (magnitude(ratio - 1.0) > 0.005) begin
        drift_failures++;
        miss("drift", $sformatf("frame %0d: weight sum %.4f LSB is %.3f%% off the true sum scaled by a_hat",
             checkpoint * DriftStride, weight_sum(), 100.0 * (ratio - 1.0)));
      end
    end
  endtask

  // Step size against weight noise: from w1 3% high, the frames until the mean error of w1
  // over a block of SweepBlock frames first falls below a tenth of its start (2.3 time
  // constants), then over the last quarter of the run the rms of the output error that the
  // weight errors alone cause, (sum of (bAk + bBk) (wk - true wk)) / 2.
  task automatic step_size_sweep();
    real factor [1:Decisions];
    factor = unity;
    factor[1] = 1.03;
    use_sine(-1.0);
    for (int shift = 5; shift <= 9; shift++) begin
      int frames = SweepFrames << (shift - 5);
      int settled = -1;
      real residue_square = 0.0;
      int residue_frames = 0;
      real block_error = 0.0;
      real start_error;
      start_run($sformatf("mu 2^-%0d", shift), shift, 1, factor);
      start_error = magnitude(real'(reference[1]) / Fraction - target(1));
      for (int n = 0; n < frames; n++) begin
        logic [11:0] a, b;
        real residue = 0.0;
        @(posedge clk iff valid);
        a = code_a;
        b = code_b;
        frame_index++;
        apply_input(frame_index);
        read_weights();
        for (int k = 1; k <= Decisions; k++) begin
          real error = real'(rtl_weight[k]) / Fraction - target(k);
          residue += ((a[Decisions - k] ? 1.0 : -1.0) + (b[Decisions - k] ? 1.0 : -1.0)) / 2.0 * error;
        end
        block_error += real'(rtl_weight[1]) / Fraction - target(1);
        if ((n + 1) % SweepBlock == 0) begin
          if (settled < 0 && magnitude(block_error / SweepBlock) < 0.1 * start_error) settled = n + 1;
          block_error = 0.0;
        end
        if (n >= frames - frames / 4) begin
          residue_square += residue * residue;
          residue_frames++;
        end
      end
      $display("sweep mu 2^-%0d: %0d frames, w1 from %.3f LSB to a tenth at frame %0d (%.1f ms), weight residue %.4f LSB rms (%.4f mV)",
               shift, frames, start_error, settled, settled * 4e-3, $sqrt(residue_square / residue_frames),
               $sqrt(residue_square / residue_frames) * Lsb * 1e3);
    end
  endtask

  initial begin
    string part;
    for (int k = 1; k <= Decisions; k++) unity[k] = 1.0;
    NearEndFactor = unity;
    NearEndFactor[1] = 0.025;
    NearEndFactor[2] = 0.04;
    NearEndFactor[3] = 0.075;
    if (!$value$plusargs("part=%s", part)) $fatal(1, "logic_bench: no +part=NAME");
    @(posedge clk);
    case (part)
      "reference":   reference_group();
      "convergence": convergence_group();
      "clipping":    clipping_group();
      "drift":       drift_group();
      "mode":        mode_group();
      "step_size":   step_size_sweep();
      default: $fatal(1, "logic_bench: unknown part %s", part);
    endcase
    $display("reference_failures = %0d", reference_failures);
    $display("convergence_failures = %0d", convergence_failures);
    $display("clipping_failures = %0d", clipping_failures);
    $display("drift_failures = %0d", drift_failures);
    $display("dout_failures = %0d", dout_failures);
    $display("mode_failures = %0d", mode_failures);
    $finish;
  end

endmodule
