// Controller RTL around the real-number analog model, writing one record line a frame
//
// The input is a coherent sine, a slow ramp over the recorded frames or a list of DC levels. Calibration runs with cal_en high
// for the first +cal_frames valid frames, then the weights are frozen and +frames frames
// are recorded, converted once each with +single=1. Weights can be preloaded through the
// register port before the first frame.

/* verilator lint_off UNUSEDSIGNAL */
module phacal_model_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real Lsb = 2.4 / 1024.0;
  localparam int  Decisions = 12;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_en = 1'b0;
  logic single = 1'b0;
  logic [3:0] mu_shift;
  logic [3:0] weight_select = '0;
  logic weight_write = 1'b0;
  logic signed [25:0] weight_data = '0;
  logic signed [25:0] weight_read;
  logic sample, preamp_en, cmp_en, inj_p, inj_n, valid, cmp_p, cmp_n;
  logic [10:0] dac_p, dac_n;
  logic [11:0] code_a, code_b;
  logic signed [9:0] dout;
  real vin_p, vin_n;

  phacal_controller controller (.*);
  phacal_analog analog (.*);

  // 8 MHz clock
  always #62.5 clk = ~clk;

  // run settings
  int    cal_frames, frames, weights_every, mu_plusarg, frames_per_level, single_plusarg;
  real   amplitude, cal_amplitude, cycles, vcm, ramp_from, ramp_to;
  string input_kind, record_path, weights_path, truth_path, preload, dc_path;
  real   levels[$];
  int    record_handle, weights_handle;
  int    valid_frames;
  real   sampled_input;

  function automatic real fixed_to_real(logic signed [25:0] value);
    return real'(value) / 65536.0;
  endfunction

  function automatic logic signed [25:0] real_to_fixed(real value);
    return 26'($rtoi(value * 65536.0 + (value >= 0 ? 0.5 : -0.5)));
  endfunction

  task automatic read_levels(string path);
    int handle, line_number;
    string line;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "phacal_model_tb: cannot open DC list %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%f", value) != 1)
        $fatal(1, "phacal_model_tb: %s:%0d: cannot read '%s'", path, line_number, line);
      levels.push_back(value);
    end
    $fclose(handle);
    if (levels.size() == 0) $fatal(1, "phacal_model_tb: %s holds no level", path);
  endtask

  // Weights file: "wK value" lines in LSB, as benches/dac_check.tcl writes them
  task automatic read_weights(string path, output real weights[Decisions]);
    int handle, line_number, k;
    string line, name;
    real value;
    bit seen[Decisions];
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "phacal_model_tb: cannot open weights file %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "phacal_model_tb: %s:%0d: cannot read '%s'", path, line_number, line);
      if (name.len() > 1 && name[0] == "w") begin
        k = name.substr(1, name.len() - 1).atoi();
        if (k < 1 || k > Decisions) $fatal(1, "phacal_model_tb: %s: no weight %s", path, name);
        weights[k - 1] = value;
        seen[k - 1] = 1'b1;
      end
    end
    $fclose(handle);
    for (int i = 0; i < Decisions; i++)
      if (!seen[i]) $fatal(1, "phacal_model_tb: %s has no w%0d", path, i + 1);
  endtask

  task automatic write_weight(int k, real value);
    @(negedge clk);
    weight_select = 4'(k);
    weight_data = real_to_fixed(value);
    weight_write = 1'b1;
    @(negedge clk);
    weight_write = 1'b0;
  endtask

  task automatic read_all_weights(output real weights[Decisions]);
    for (int k = 0; k < Decisions; k++) begin
      weight_select = 4'(k);
      #1ps;
      weights[k] = fixed_to_real(weight_read);
    end
  endtask

  task automatic write_truth(string path);
    int handle;
    real weights[Decisions];
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "phacal_model_tb: cannot write %s", path);
    for (int k = 1; k <= Decisions; k++) $fdisplay(handle, "true_w%0d %.9f", k, analog.true_weight[k]);
    $fdisplay(handle, "true_a %.9f", analog.a_lsb);
    $fdisplay(handle, "a_hat %.9f", fixed_to_real(controller.lms.NominalAHat));
    read_all_weights(weights);
    for (int k = 0; k < Decisions; k++) $fdisplay(handle, "final_w%0d %.9f", k + 1, weights[k]);
    $fdisplay(handle, "decisions_without_preamp %0d", analog.decisions_without_preamp);
    $fclose(handle);
  endtask

  // Differential input of frame n, set while the switches track. Frame 0 is the warm-up
  // frame, which gives no VALID, so a DC list starts with frame 1.
  function automatic real input_of(int n);
    if (input_kind == "sine")
      return (n <= cal_frames ? cal_amplitude : amplitude) * $sin(6.283185307179586 * cycles * n / frames);
    if (input_kind == "ramp") return ramp_from + (ramp_to - ramp_from) * (n - 1 - cal_frames) / frames;
    if (n == 0) return levels[0];
    return levels[((n - 1) / frames_per_level) % levels.size()];
  endfunction

  int frame_index = 0;

  always @(posedge sample) begin
    real differential;
    differential = input_of(frame_index);
    vin_p = vcm + differential / 2.0;
    vin_n = vcm - differential / 2.0;
    frame_index++;
  end

  always @(negedge sample) sampled_input = vin_p - vin_n;

  initial begin
    real weights[Decisions];

    if (!$value$plusargs("cal_frames=%d", cal_frames)) cal_frames = 0;
    if (!$value$plusargs("frames=%d", frames)) frames = 4096;
    if (!$value$plusargs("weights_every=%d", weights_every)) weights_every = 0;
    if (!$value$plusargs("mu_shift=%d", mu_plusarg)) mu_plusarg = 7;
    if (!$value$plusargs("input=%s", input_kind)) input_kind = "sine";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.2 * $pow(10.0, -1.0 / 20.0);
    if (!$value$plusargs("cal_amplitude=%f", cal_amplitude)) cal_amplitude = amplitude;
    if (!$value$plusargs("cycles=%f", cycles)) cycles = 587;
    if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.6;
    if (!$value$plusargs("ramp_from=%f", ramp_from)) ramp_from = -1.2;
    if (!$value$plusargs("ramp_to=%f", ramp_to)) ramp_to = 1.2;
    if (!$value$plusargs("frames_per_level=%d", frames_per_level)) frames_per_level = 1;
    if (!$value$plusargs("record=%s", record_path)) record_path = "";
    if (!$value$plusargs("weights_record=%s", weights_path)) weights_path = "";
    if (!$value$plusargs("truth=%s", truth_path)) truth_path = "";
    if (!$value$plusargs("preload=%s", preload)) preload = "";
    if (!$value$plusargs("single=%d", single_plusarg)) single_plusarg = 0;
    mu_shift = 4'(mu_plusarg);

    if (frames < 1 || frames_per_level < 1) $fatal(1, "phacal_model_tb: +frames and +frames_per_level must be positive");
    if (input_kind == "dc") begin
      if (!$value$plusargs("dc_list=%s", dc_path)) $fatal(1, "phacal_model_tb: +input=dc needs +dc_list=PATH");
      read_levels(dc_path);
    end else if (input_kind != "sine" && input_kind != "ramp") begin
      $fatal(1, "phacal_model_tb: +input must be sine, ramp or dc, not %s", input_kind);
    end

    record_handle = 0;
    weights_handle = 0;
    if (record_path != "") begin
      record_handle = $fopen(record_path, "w");
      if (record_handle == 0) $fatal(1, "phacal_model_tb: cannot write %s", record_path);
      $fdisplay(record_handle, "# frame cal_en vin_v code_a code_b dout");
    end
    if (weights_path != "") begin
      weights_handle = $fopen(weights_path, "w");
      if (weights_handle == 0) $fatal(1, "phacal_model_tb: cannot write %s", weights_path);
    end

    // SINGLE is obeyed only once cal_en has fallen, and each frame's mode is registered at the
    // end of cycle 31 before it, so the first recorded frame is already a single conversion.
    if (single_plusarg != 0 && single_plusarg != 1) $fatal(1, "phacal_model_tb: +single must be 0 or 1");
    single = single_plusarg[0];

    vin_p = vcm;
    vin_n = vcm;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Preload during the warm-up frame, once the controller's reset synchroniser has let
    // go, since writes before that are lost. The first update comes a frame later.
    repeat (3) @(negedge clk);
    if (preload == "true") begin
      for (int k = 0; k < Decisions; k++) write_weight(k, analog.true_weight[k + 1]);
    end else if (preload != "") begin
      read_weights(preload, weights);
      for (int k = 0; k < Decisions; k++) write_weight(k, weights[k]);
    end
    cal_en = (cal_frames > 0);
  end

  // one record line a valid frame; cal_en falls after the last calibration frame
  always @(posedge clk) begin
    if (valid) begin
      real weights[Decisions];
      if (weights_handle != 0 && weights_every > 0 && valid_frames % weights_every == 0) begin
        read_all_weights(weights);
        $fwrite(weights_handle, "%0d", valid_frames);
        for (int k = 0; k < Decisions; k++) $fwrite(weights_handle, " %.6f", weights[k]);
        $fwrite(weights_handle, "\n");
      end
      if (valid_frames >= cal_frames && record_handle != 0)
        $fdisplay(record_handle, "%0d %0d %.9f %03h %03h %0d", valid_frames, cal_en,
                  sampled_input, code_a, code_b, dout);
      valid_frames++;
      if (valid_frames == cal_frames) cal_en = 1'b0;
      if (valid_frames == cal_frames + frames) begin
        if (record_handle != 0) $fclose(record_handle);
        if (weights_handle != 0) $fclose(weights_handle);
        if (truth_path != "") write_truth(truth_path);
        $finish;
      end
    end
  end

endmodule
