// Phacal analog part: real-number model of the samplers, both DACs and the comparator
//
// Each top plate holds the charge that its bootstrapped switch left on it when sample fell,
// and its voltage follows from that charge and the bottom-plate voltages of every capacitor
// on it. The comparator takes the difference of the two top plates, less its offset at the
// present common mode and a noise draw, on each rising edge of clk while cmp_en is high, and
// its SR latch holds the result. Block parameters are read from a file written by the
// corner's block runs, and capacitor mismatch and noise come from two seeded generators.

// The model is never synthesised, and benches read its weights hierarchically.
/* verilator lint_off BLKSEQ */
/* verilator lint_off UNUSEDSIGNAL */
module phacal_analog (
  input  logic        clk,
  input  logic        sample,
  input  logic        preamp_en,
  input  logic        cmp_en,
  input  logic [10:0] dac_p,
  input  logic [10:0] dac_n,
  input  logic        inj_p,
  input  logic        inj_n,
  input  real         vin_p,
  input  real         vin_n,
  output logic        cmp_p,
  output logic        cmp_n
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real Lsb = 2.4 / 1024.0;
  localparam int  Steps = 11;
  localparam int  MaxPoints = 8;

  // capacitor groups of one side: steps 1 to 11, then Ca and Cd
  localparam int Ca = 12;
  localparam int Cd = 13;

  // weights of this instance's own capacitors and injection, in LSB
  real true_weight[1:12];
  real a_lsb;

  // capacitances of each side in F, after mismatch
  real cap_p[1:13];
  real cap_n[1:13];
  real cap_parasitic, cap_slope;
  real total_p, total_n;

  real vref;
  real temperature;
  real injection_gain;
  real sampler_offset, sampler_gain, sampler_k2, sampler_k3, sampler_cm_shift;
  int  cmp_points;
  real cmp_cm[MaxPoints];
  real cmp_offset[MaxPoints];
  real cmp_noise[MaxPoints];

  // held sample on each top plate, with every bottom plate at its tracking level
  real held_p, held_n;
  real top_p, top_n;
  int  decisions_without_preamp;

  // a trip-point error at one decision of both conversions, for redundancy runs
  int  error_step;
  real error_lsb;
  int  decision_count;
  int  samples_taken, samples_counted;

  // seeded generators
  longint unsigned mismatch_state, noise_state;
  bit mismatch_on, noise_on;

  function automatic longint unsigned xorshift(inout longint unsigned state);
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return state;
  endfunction

  function automatic real uniform(inout longint unsigned state);
    longint unsigned word = xorshift(state);
    // 53 bits into (0, 1)
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real u1 = uniform(state);
    real u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // A seed of zero would lock xorshift at zero, so the seed is mixed into a fixed odd word.
  function automatic longint unsigned seed_state(longint unsigned seed);
    longint unsigned state = 64'h9E3779B97F4A7C15 ^ (seed * 64'hBF58476D1CE4E5B9);
    if (state == 0) state = 64'h9E3779B97F4A7C15;
    for (int i = 0; i < 16; i++) void'(xorshift(state));
    return state;
  endfunction

  // parameter file
  real parameter_value[string];
  string parameter_path;

  task automatic read_parameters(string path);
    int handle, line_number, count;
    string line, name;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "phacal_analog: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "phacal_analog: %s:%0d: cannot read '%s'", path, line_number, line);
      if (parameter_value.exists(name))
        $fatal(1, "phacal_analog: %s:%0d: %s given twice", path, line_number, name);
      parameter_value[name] = value;
    end
    $fclose(handle);
  endtask

  function automatic real lookup(string name);
    if (!parameter_value.exists(name))
      $fatal(1, "phacal_analog: %s has no parameter %s", parameter_path, name);
    return parameter_value[name];
  endfunction

  function automatic string group_name(int group);
    if (group == Ca) return "ca";
    if (group == Cd) return "cd";
    return $sformatf("c%0d", group);
  endfunction

  // Each unit instance draws its own mismatch, as every MIM unit of the layout does.
  function automatic real draw_group(int group);
    string prefix = group_name(group);
    real count = lookup({prefix, "_count"});
    real unit_value = lookup({prefix, "_unit_ff"}) * 1e-15;
    real sigma = lookup({prefix, "_unit_sigma"});
    real sum = 0.0;
    if (count < 1 || count != $floor(count))
      $fatal(1, "phacal_analog: %s_count must be a whole number of at least 1", prefix);
    for (int unit = 0; unit < int'(count); unit++)
      sum += unit_value * (1.0 + (mismatch_on ? sigma * gaussian(mismatch_state) : 0.0));
    return sum;
  endfunction

  // comparator trip point and noise at a common mode, linear between the measured points
  function automatic real interpolate(real points[MaxPoints], real common_mode);
    int i;
    real fraction;
    if (cmp_points == 1 || common_mode <= cmp_cm[0]) return points[0];
    if (common_mode >= cmp_cm[cmp_points - 1]) return points[cmp_points - 1];
    i = 0;
    while (common_mode > cmp_cm[i + 1]) i++;
    fraction = (common_mode - cmp_cm[i]) / (cmp_cm[i + 1] - cmp_cm[i]);
    return points[i] + fraction * (points[i + 1] - points[i]);
  endfunction

  initial begin
    longint unsigned mismatch_seed, noise_seed;
    real step_p, step_n;

    if (!$value$plusargs("model_params=%s", parameter_path))
      $fatal(1, "phacal_analog: no +model_params=PATH");
    if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 0;
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 0;
    if (!$value$plusargs("decision_error_step=%d", error_step)) error_step = 0;
    if (!$value$plusargs("decision_error_lsb=%f", error_lsb)) error_lsb = 0.0;
    if (error_step < 0 || error_step > 12)
      $fatal(1, "phacal_analog: +decision_error_step must be 1 to 12, or 0 for none");
    mismatch_on = (mismatch_seed != 0);
    noise_on = (noise_seed != 0);
    mismatch_state = seed_state(mismatch_seed);
    noise_state = seed_state(noise_seed + 64'h5851F42D4C957F2D);

    read_parameters(parameter_path);
    vref             = lookup("vref_v");
    temperature      = lookup("temp_c") + 273.15;
    cap_parasitic    = lookup("cp_ff") * 1e-15;
    cap_slope        = lookup("cp_slope_ff_per_v") * 1e-15;
    injection_gain   = lookup("injection_gain");
    sampler_offset   = lookup("sampler_offset_v");
    sampler_gain     = lookup("sampler_gain");
    sampler_k2       = lookup("sampler_k2");
    sampler_k3       = lookup("sampler_k3");
    sampler_cm_shift = lookup("sampler_cm_shift_v");

    cmp_points = int'(lookup("cmp_points"));
    if (cmp_points < 1 || cmp_points > MaxPoints)
      $fatal(1, "phacal_analog: cmp_points must be 1 to %0d", MaxPoints);
    for (int i = 0; i < cmp_points; i++) begin
      cmp_cm[i]     = lookup($sformatf("cmp_cm_v_%0d", i + 1));
      cmp_offset[i] = lookup($sformatf("cmp_offset_v_%0d", i + 1));
      cmp_noise[i]  = lookup($sformatf("cmp_noise_v_%0d", i + 1));
      if (i > 0 && cmp_cm[i] <= cmp_cm[i - 1])
        $fatal(1, "phacal_analog: cmp_cm_v_1 to cmp_cm_v_%0d must rise", cmp_points);
      if (cmp_noise[i] < 0) $fatal(1, "phacal_analog: cmp_noise_v_%0d is negative", i + 1);
    end

    // the p side draws first, then the n side
    for (int group = 1; group <= Cd; group++) cap_p[group] = draw_group(group);
    for (int group = 1; group <= Cd; group++) cap_n[group] = draw_group(group);

    total_p = cap_parasitic;
    total_n = cap_parasitic;
    for (int group = 1; group <= Cd; group++) begin
      total_p += cap_p[group];
      total_n += cap_n[group];
    end

    // A high decision lowers top_p by the p-side step and a low one raises the difference by
    // the n-side step, so the decoding weight is their mean and their half difference is an
    // offset that every code carries alike.
    for (int k = 1; k <= Steps; k++) begin
      step_p = vref * cap_p[k] / total_p;
      step_n = vref * cap_n[k] / total_n;
      true_weight[k] = (step_p + step_n) / 2.0 / Lsb;
    end
    true_weight[12] = true_weight[Steps] / 2.0;
    a_lsb = injection_gain * vref * (cap_p[Ca] / total_p + cap_n[Ca] / total_n) / 2.0 / Lsb;

    held_p = 0.0;
    held_n = 0.0;
    cmp_p = 1'b0;
    cmp_n = 1'b1;
    decisions_without_preamp = 0;
    decision_count = 0;
    samples_taken = 0;
    samples_counted = 0;
    preamp_pulses = 0;
    preamp_pulses_used = 0;
  end

  // sampler: gain, offset and distortion on the difference, kT/C on each side
  always @(negedge sample) begin
    real differential, common_mode, sampled;
    differential = vin_p - vin_n;
    common_mode = (vin_p + vin_n) / 2.0 + sampler_cm_shift;
    sampled = sampler_offset + sampler_gain * differential
            + sampler_k2 * differential * differential
            + sampler_k3 * differential * differential * differential;
    held_p = common_mode + sampled / 2.0;
    held_n = common_mode - sampled / 2.0;
    samples_taken++;
    if (noise_on) begin
      held_p += $sqrt(Boltzmann * temperature / total_p) * gaussian(noise_state);
      held_n += $sqrt(Boltzmann * temperature / total_n) * gaussian(noise_state);
    end
  end

  // Top-plate charge. Every bottom plate but Cd's was at VREF when the charge was sampled,
  // so the switched charge is D = -VREF (sum of the grounded capacitors). Cp grows with the
  // top-plate voltage as Cp(V) = Cp + Cp' (V - VREF/2), so the shift x = V - Vheld solves
  //   (Ctot + Cp' (Vheld - VREF/2)) x + Cp'/2 x^2 = D,
  // where Ctot holds Cp at mid-scale; the root is taken in the form that holds for Cp' = 0.
  function automatic real top_plate(real held, logic [10:0] dac, logic inj,
                                    real caps[1:13], real total);
    real switched = 0.0;
    real linear, root;
    for (int k = 1; k <= Steps; k++)
      if (dac[k - 1]) switched -= vref * caps[k];
    if (inj) switched -= injection_gain * vref * caps[Ca];
    linear = total + cap_slope * (held - vref / 2.0);
    root = linear * linear + 2.0 * cap_slope * switched;
    if (root < 0) root = 0;
    return held + 2.0 * switched / (linear + $sqrt(root));
  endfunction

  always_comb begin
    top_p = sample ? vin_p : top_plate(held_p, dac_p, inj_p, cap_p, total_p);
    top_n = sample ? vin_n : top_plate(held_n, dac_n, inj_n, cap_n, total_n);
  end

  // comparator and SR latch
  int preamp_pulses, preamp_pulses_used;

  always @(posedge preamp_en) preamp_pulses++;

  // A decision with no preamplifier pulse since the last one still decides as below, and
  // is counted so that a bench can tell that the controller left the tail off.
  always @(posedge clk) begin
    real common_mode, difference;
    if (cmp_en) begin
      if (samples_taken != samples_counted) decision_count = 0;
      samples_counted = samples_taken;
      decision_count++;
      common_mode = (top_p + top_n) / 2.0;
      difference = top_p - top_n - interpolate(cmp_offset, common_mode);
      if ((decision_count - 1) % 12 + 1 == error_step) difference -= error_lsb * Lsb;
      if (noise_on) difference += interpolate(cmp_noise, common_mode) * gaussian(noise_state);
      if (preamp_pulses == preamp_pulses_used) decisions_without_preamp++;
      preamp_pulses_used = preamp_pulses;
      cmp_p <= (difference > 0.0);
      cmp_n <= !(difference > 0.0);
    end
  end

endmodule
