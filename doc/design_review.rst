Design review
=============

The architecture was reviewed before any design work, from the specification and the
architecture alone, by working concrete cases with hand calculation and small behavioural
models. Nothing was simulated in the review. A second reading added cases S1 and S2. Every
case below held for the architecture as it stood, and each has the fix that was taken and the
test or run that covers it. The last column says whether that test exists in the project yet.

Cases F1 to F5 come from a later review of the first landed converter, which ran the blocks'
own benches at six crossings of the specification's ranges outside the locked corners and read
the schematics device by device. Case C1 comes from the first calibration runs of the LMS
engine on the real-number model, and changed the architecture's engine. That change, with the
register port, CAL_EN and MU_SHIFT that the engine gained, was then reviewed in the same way,
from the specification, the architecture and a written amendment alone, by hand calculation
and a behavioural model of the DAC and the amended LMS; that review gave cases C2 to C5. It
also worked the three held weights through the slow corner with the kit's MIM mismatch and
found that they cost under 0.01 dB, against a worse worst seed with all twelve learnt.

Cases G1 to G5 come from a review of the second landing, which read the comparator's
extraction net by net and ran the real-number model outside CI, and cases H1 and H3 from a
review of the plan for the second stage, by hand and with behavioural models. Where the last
column says No, the case is also a line of signoff/pending.

Cases J1 to J6 come from a review of the fourth landing, which ran CI on a clean clone, read
the figures of README.md, the datasheet and the notes against that run, and reran the model
outside CI. Cases K1 to K4 come from a review of the plan for the pair and the drawn core, by
hand and with small calculations on the kit's model files. K1, K3 and K4 are built by the
issues on the drawn DAC and on the I/Q pair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A pfet_01v8 input pair starves its tail at the first decision's common mode
       (0.59 V) at ss_1v62_m40C, while a pfet_01v8_lvt pair has about twice the mismatch
       and little margin over the loads at 0 V at ff_1v98_85C.
     - Breaks the preamplifier at decisions 1 and 2 on the slow corner
     - Full offset, noise and speed are required only at the common modes of decisions
       3 to 12. Decisions 1 and 2 need a right decision at 50 mV and a valid level at
       1 mV. The pair is chosen by a DC sweep.
     - ``make preamp-sweep`` (recorded in doc/comparator.md), the comparator benches at
       the decisions' common modes, and ``make near-zero``, the converter at ss_1v62_m40C
       with inputs within 2 LSB of zero (doc/design_notes.md)
     - Yes
   * - R2
     - The range rule ignored the comparator input. At the cap-low corner with 1 um
       units and about 140 fF of Cp, S - a falls to 1.062 V and a -1 dBFS sine clips.
     - Blocks the calibrated SNDR row
     - S - a must be at least 1.10 V at ff_1v98_85C with the real comparator input on
       the top plate, so the main unit is 2 um.
     - Bench dac_range prints S, a and S - a at every corner, held to 1.10 V by the
       project row dac_range_rule
     - Yes
   * - R3
     - A preamplifier left on while tracking is fully steered when the switches open
       and balanced at the end of each conversion, which moves about 4 fC between the
       floating top plates. Calibration cannot see it.
     - Blocks model agreement with small units
     - The tail is off while tracking and turns on with the hold edge.
     - ``make tail-tracking``: converter runs at +/-0.3 V with the tail on and off
       while tracking (recorded in doc/design_notes.md)
     - Yes
   * - R4
     - The redundancy sum was negative at the last two decisions for any radix.
     - The redundancy working could not be shown
     - Rk = sum of the steps below k, plus s11, minus sk, positive for k = 1 to 10 at
       3 sigma and zero at k = 11. The bottom steps are not binary.
     - ``make dac-check`` over the netlist's capacitors, with a binary bottom step that
       must fail in tests/dac_check.test. ``make redundancy-check`` runs the model with a
       trip-point error of half of Rk at each decision k up to 10 (recorded in
       the model notes, section Redundancy check).
     - Yes
   * - R5
     - The SNDR budget left out each conversion's own quantization (0.6 mV rms with a
       0.89 LSB smallest step).
     - Margin, loses the 59 dB stretch row on paper
     - Smallest step near 0.6 LSB, using smaller MIM capacitors for the last two steps.
       Budget 59.5 dB.
     - Model run with exact weights and no noise against the spectrum module's own
       prediction, in the calibration bench
     - Yes
   * - R6
     - One serial multiply-accumulate cannot finish 33 to 40 operations in three update
       cycles.
     - Breaks the calibration
     - dA and dB accumulate as decisions arrive, and every changed weight updates at
       once.
     - logic_bench with a DC input inside +/-a and with a -1 dBFS sine against a
       reference LMS, checked after every frame
     - Yes
   * - R7
     - The LMS engine learned from clipped frames and lost 40% of a in 0.8 s at 0 dBFS.
     - Breaks the calibration inside the input range
     - No update when a conversion ends within 2a + w12 of either end or when the leading
       decisions are all equal.
     - ``make clipping-check``, a model run of 2e5 frames at 0 dBFS, then -1 dBFS frozen,
       held to 56 dB (the model notes, section Calibration on a clipped sine). logic_bench
       counts every weight that moves in a clipped or 0 dBFS frame.
     - Yes
   * - R8
     - Scaling every weight and a together leaves e unchanged, so the scale drifts to
       zero over minutes.
     - Breaks background operation
     - a is held at its nominal value. DOUT saturates at -512 and 511.
     - logic_bench runs the RTL around the model at mu = 2^-5 for 4e5 frames at -1 dBFS,
       printing the weight sum every 5e4 frames, and fails on a drift above 0.5%
     - Yes
   * - R9
     - Faults aimed at the converter or agreement rows rerun 6 to 8 minute runs at three
       corners, so CI overran 30 minutes.
     - Misses the CI target
     - Circuit faults aim at comparator_decision_time and sndr_calibrated. Every bench has
       a minutes limit near its budget.
     - A timed CI run on a clean clone (doc/design_notes.md)
     - Yes
   * - R10
     - The main switch and its input-side device see VIN + VDDA from gate to bulk, more
       than the 1.98 V rule between any two terminals.
     - Margin, the printed figure could not tell stress from the shielded case
     - Gate-source, gate-drain and drain-source within 1.98 V. Gate to bulk may reach
       VIN + VDDA while the channel is inverted, and is printed apart. Clock edges overshot
       the 1.98 V supply at ff_1v98_85C (2.011 V), so the switch's clock stages run on
       rails inset by 4% of VDDA, 72 mV at 1.8 V (sampler notes).
     - Bench sampler prints the largest voltage of each terminal pair over every device,
       held to 1.98 V by the project rows switch_gate_source, switch_gate_drain and
       switch_drain_source
     - Yes
   * - R11
     - A 2.6 uA preamplifier tail alone draws 0.55 pJ in a 125 ns decision, against the
       0.3 pJ stretch row.
     - Stretch row, gates nothing
     - Budgeted at 0.65 pJ and reported as unmet unless the tail is gated within each
       decision.
     - comparator_delay prints energy_fj at typical
     - Yes
   * - S1
     - With 2 um units the mismatch of all steps is only about 0.05 LSB, so the
       calibrated SNDR row passes even when the LMS engine never updates a weight, or
       learns only w1 - w2 when its guard skips the first two decisions.
     - Calibration could ship broken
     - The guard counts the first three decisions. logic_bench starts runs with single
       weights several percent wrong in differing directions and fails unless every
       weight converges to the model's true value.
     - logic_bench. The planted fault tests/faults/guard_two_leading_decisions.patch
       makes the guard look at two decisions, and logic_bench fails on it.
     - Yes
   * - S2
     - Reducing the offsets at two common modes to the worse magnitude drops the sign,
       so sigma over samples reads 40% low (4.8 mV for a true 8 mV).
     - Offset sigma row could pass wrongly
     - offset_mv is the signed offset at whichever common mode has the larger magnitude.
     - comparator_offset, whose post script benches/offset_post.tcl makes the reduction,
       with tests/offset_post.test in both orders and signs
     - Yes
   * - F1
     - The .noise estimate read 0.443 mV rms at ss, 1.62 V, 85 C with low resistors and
       capacitors. The 0.42/7 loads' VGS rose while the pair's source fell, so at 0 V common
       mode the pair had 53 mV across it and sat in triode with a gain of 0.92.
     - Breaks comparator_noise inside the specification's ranges
     - Loads widened to 0.6/7, which leaves the pair 157 mV at 0 V there with a gain of 3.44.
       A larger tail current would have cost headroom, not bought it.
     - Project row comparator_noise_temperature_ends (noise at -40 and 85 C at every corner),
       ``make preamp-sweep`` at ss, 1.62 V, 85 C, and ``make crossings``
     - Yes
   * - F2
     - The switch's inset clock rails came from a MOS bleed current through a poly
       resistor, so they ran from 23 to 92 mV over process, resistor corner and temperature.
       At 1.98 V with low resistors the largest gate-source voltage reached 1.985 V at
       -40 C and 1.991 V at 85 C (ss), and the post script rounded the maxima to 1 mV.
     - Breaks the switch voltage rows at a crossing
     - One res_high_po divider sets both insets at 4% of VDDA, and the second clock
       inverter pulls down to the inset rail. Maxima print with four decimals. A run at a
       0.01 ns step at ss_1v98_m40C_low read 1.9496 V where the bench's step reads 1.9429 V,
       which is written down in doc/sampler.md.
     - The three switch rows held at -40 and 85 C at every corner, and ``make crossings``
     - Yes
   * - F3
     - After step 1 the top plate undershoots by 284 mV at ss_1v62_m40C and comes back up.
       The bench timed only the last downward crossing of its band and printed 1.13 ns,
       where staying within 0.25 LSB took 21.4 ns.
     - Margin, the preamplifier had less of the low phase than the plan gave it
     - dac_range times the last exit from the band in either direction, after step 1 and
       after the restore. The pull-ups of steps 2 to 6 were widened, which gives 11.95 ns
       there.
     - Project row dac_settling (at most 31.25 ns, half the low phase) at every corner
     - Yes
   * - F4
     - converter.overrange_failures was printed but judged by no row, so a converter that
       lost its end codes at +/-1.25 V still passed.
     - A gap in the bench
     - Project row converter_overrange with a maximum of 0.
     - converter, at every corner
     - Yes
   * - F5
     - The preamplifier tail and its bias drew about 3.8 uA for 26 of 32 cycles, about
       5.5 of the 10.5 uW and 850 of the 1115 fJ a decision.
     - Margin on power, and the reason the energy stretch row is missed
     - The tail is pulsed in the low half of each cycle that ends in a decision, from the
       controller's preamp_en. IBIAS is sunk by the bench all the time and stays, so its
       225 fJ a decision cannot be gated. Three attempts at the stretch row are recorded
       in signoff/pending.
     - converter power and comparator_delay energy at every corner
     - Yes
   * - C1
     - With all twelve weights learnt, the LMS loop settled w11 near 0.19 LSB and w12 near
       0.10 LSB against true values of 0.62 and 0.31 at ss_1v62_m40C, even with no noise and
       no mismatch, because the quantization error of the last decisions is correlated with
       them. The worst of 20 seeds fell to 56.2 dB.
     - Breaks the calibrated SNDR margin
     - Only w1 to w9 learn. w10 to w12 stay at their nominal values, since their own
       mismatch is below 0.01 LSB, and they are still held in the engine and writable
       through its register port.
     - The calibration bench (20 seeds at ss_1v62_m40C), logic_bench and ``make step-size``
       (the controller notes, sections Update and rounding and Step size)
     - Yes
   * - C2
     - At mu_shift 2 or 3 the loop gain near zero (about 4 x 9 mu, 4.5 at 2^-3) exceeds 2,
       the weights diverge within 10000 frames (w1 to 344.7 LSB), and the range guard, which
       uses the learnt weights, then rejects 94 to 99.7% of frames, so they stay wrong after
       mu_shift returns to 7. One wrong register write (w1 := -219.34) blocks every frame.
     - Medium, locks the calibration until reset
     - Steps larger than 2^-5 are taken as 2^-5. The range guard stays as R7 has it. The
       register port is for loading a stored calibration and for test with CAL_EN low, and
       a reset restores the nominal weights, as the datasheet says.
     - logic_bench runs a preloaded w1 at mu_shift = 2 and fails unless it converges (8
       convergence failures on the RTL without the smallest step, commit eb78a30)
     - Yes
   * - C3
     - Three equal leading decisions only mean that the input is beyond w1 + w2 = 341.5 LSB
       (0.80 V), so the rule drops 48.5% of the frames of a -1 dBFS sine, doubles the
       slowest time constant (about 17000 to 33000 frames), and an input that stays beyond
       about 0.78 V never calibrates.
     - Low
     - None. The rule is the guard's part that does not depend on the weights (R7, S1), and
       the calibration bench converges within its 200000 frames at the slow corner. The
       datasheet says that the calibration learns from inputs that spend time inside
       about +/-0.8 V.
     - Calibration bench (20 seeds at ss_1v62_m40C)
     - Yes
   * - C4
     - CAL_EN was registered with the guard at the end of cycle 29, so a CAL_EN that fell in
       cycle 30 still let that frame's update through. A register write during a conversion
       mixes the old and new weight in that frame's e and DOUT (5 LSB of DOUT for +10 LSB on
       w1, and every differing learnt weight moved by 0.156 LSB).
     - Low
     - The update edge also required CAL_EN, until H1 registered CAL_EN with SINGLE at the
       end of cycle 31. A frame's learning is now fixed before it starts, so a CAL_EN that
       falls in cycle 30 lets that frame update and stops the next one. Writes are
       documented for frames whose registered CAL_EN is low, and the frame in which a write
       lands decodes partly with the old weight.
     - logic_bench runs a sine with CAL_EN falling in cycle 30 of every third frame against
       its reference LMS (reference failures on the RTL of commit eb78a30), and its mode part
       changes CAL_EN in every cycle of a frame (H1)
     - Yes
   * - C5
     - At mu = 2^-7 the frozen weights jitter by about 0.02 LSB, more than the mismatch of
       w4 to w9 that they correct. In the review's model the weight residue was 0.117 mV
       median and 0.159 mV worst against the 0.15 mV budget item, and the worst of 20 seeds
       was 59.44 dB calibrated against 59.56 dB with nominal weights.
     - Low, margin to the 59 dB stretch row
     - None in the engine. MU_SHIFT is an input, and the datasheet suggests raising it (to
       10, say) for the last frames before the weights are frozen. The calibration bench at
       the default step gives the worst seed within 0.09 dB of the same converter with exact
       weights.
     - Calibration bench, ``make step-size``
     - Yes
   * - G1
     - With the kit's MIM matching the nominal weights are already within about 0.03 LSB of
       the true steps, so at ss_1v62_m40C the 20 seeds gave 60.17 dB worst with the nominal
       weights frozen against 60.20 dB calibrated. The calibrated SNDR row could not tell a
       working engine from a dead one.
     - Medium, a gap in the bench
     - The calibration bench prints every seed's SNDR with the nominal weights beside the
       calibrated one, and calibrates from w1 to w9 set off by +2, -1.5, +1, -1, +0.8,
       -0.6, +0.5, -0.4 and +0.3 LSB on seeds lichen and amber.
     - Calibration bench at ss_1v62_m40C, project row sndr_wrong_start (at least 56 dB
       after calibration from the wrong start)
     - Yes
   * - H1
     - With SINGLE read live, a change in cycle 20 ran decisions 4 to 12 of conversion B on
       top plates that nothing had switched, which gave DOUT = -100 for a +128 LSB input,
       and a CAL_EN that rose there could learn from such a frame.
     - High, breaks a function at every mode change
     - CAL_EN and SINGLE are registered at the end of cycle 31, and that mode drives the
       sequencer, the restore, DOUT and the verdict of cycle 29 for the whole next frame.
     - logic_bench's mode part changes SINGLE and CAL_EN in every cycle of a frame in both
       directions, and fails on a copy that reads them live (controller notes, section Results),
       the converter_single bench at tt_1v80_27C, and the project row sndr_single
     - Yes
   * - G2
     - Every net of the first comparator layout ran on a metal3 trunk the full 119 um height
       of the cell, so the nets that switch at every decision carried about 236 fF of
       wiring, about 510 fJ a decision at typical (1432 fJ extracted against 922 fJ on the
       schematic).
     - Stretch row, and most of the converter's power
     - The comparator is drawn in rows with local metal1 and metal2 joins and short metal3
       risers, 20.96 by 44.58 um with the resized devices. The switching nets carry 71.7 fF,
       not the 9 fF of the budget, because the nets that join the quad fingers, the 8 um
       loads and the latch pair cannot be shorter than those devices.
     - ``make wiring`` (layout/wiring.tcl with tests/wiring.test), ``make energy-breakdown``,
       comparator_energy on the extraction, and signoff/comparator.toml
     - Yes
   * - G3
     - IBIAS (1 uA) flowed all the time, 225 fJ a decision, and each bootstrapped switch's
       inset-rail divider drew about 0.27 uA.
     - Margin on power
     - The divider is twice as long (0.14 uA a switch), which leaves the switch voltage
       maxima within 2 mV of their earlier values. IBIAS is 0.25 uA into a 1/1 diode, and the
       tail mirror is nine fingers of the same 1/1 device, because a wide mirror finger
       against a narrow diode gave about a third of its intended current. The bias branch
       now costs 56 fJ a decision.
     - The converter's power row, the switch voltage rows at -40 and 85 C at every corner
       and crossing, ``make energy-breakdown``
     - Yes
   * - G4
     - Offset sigma 4.16 mV at ff_1v98_85C and 4.55 mV at fs_1v98_85C against 5 mV, and model
       agreement 0.90 LSB at ff_1v98_85C against 1 LSB.
     - Margin on two binding rows
     - The compact layout removed the systematic offset that the trunks caused, and the
       redesign keeps offset sigma at or below 3.8 mV at every locked corner and crossing,
       with a 5/0.5 latch pair behind a preamplifier gain of 3.2 to 4. Agreement still
       differs by flips of decisions 11 and 12 at ff_1v98_85C (model notes).
     - comparator_offset with 30 samples at every corner and crossing, the agreement bench
     - Yes
   * - G5
     - The out-of-reach analysis of the energy row took IBIAS and the drawn wiring as
       fixed, and its three attempts changed only the tail mirror.
     - An unmet stretch row on an analysis that did not hold
     - Out of reach is not claimed. A redesign of bias, tail, latch, SR latch and layout
       landed at 693 fJ on the extraction (1092 fJ before), and the row stays open with it
       and the four recorded redesigns (comparator notes, section Energy).
     - comparator_energy on the extraction at tt_1v80_27C, signoff/pending
     - Part
   * - H3
     - The tail can only start at CLK's falling edge, so it runs about 65 ns. At 85 C the
       preamplifier load must recover within the low phase, which caps it near 14 fF and
       leaves little of the 0.4 mV noise limit for the latch below about 1 uA of tail, so
       the 300 fJ budget closed only at its edge.
     - Stretch row, and a risk to the binding noise row
     - The binding rows were held first. The StrongARM pair's reset kick pulls the
       preamplifier outputs to about 0 V at every falling edge, so each pulse starts cold,
       and decision 3 after a 50 mV decision 2 sets the tail at 2.25 uA (316 fJ on the
       schematic) for the output capacitance that the noise row needs.
     - comparator_noise at both temperature ends, the decision checks row and
       comparator_energy on the extraction
     - Yes
   * - J1
     - 9 of the 20 calibration seeds printed as misses (w1 0.10 to 0.14 LSB from the true
       weight scaled by a_hat/a) and the model notes called it slow settling, but the learnt
       weights had settled and differed from that target by a common scale of 0.03 to
       0.07%.
     - Low, a wrong explanation and a figure that cannot tell a gain difference from a
       weight that still moves
     - The calibration bench keeps the distance and its misses (weight_misses), and prints
       beside each seed the least-squares common scale (the calibrated gain), the scale
       against a_hat/a, the error after that scale, and w1 to w9's drift and spread over the
       last 40000 frames. The model notes explain the misses by those figures, and the
       datasheet states the calibrated gain.
     - Calibration bench at ss_1v62_m40C (scaled_error_lsb, drift_lsb, gain_min, gain_max,
       gain_error_pct), tests/model_benches.test
     - Yes
   * - J2
     - signoff/pending's comparator_offset_margin quoted 4.16 and 4.55 mV after the compact
       layout had brought offset sigma to at most 3.03 mV.
     - Low, the pending list said something false
     - The row was removed, and case G4 says what closed it.
     - comparator_offset with 30 samples at every corner and crossing
     - Yes
   * - J3
     - The best comparator redesigns (238 to 325 fJ on the schematic) had no DRC-clean layout,
       so the product still spent 1092 fJ a decision.
     - Most of the converter's power
     - The redesign that holds every binding row landed with its compact layout at 693 fJ
       extracted, and the stretch row stays open with it (case G5).
     - comparator_energy on the extraction, the comparator benches at the crossings
     - Yes
   * - J4
     - README.md and the datasheet quoted the CI run of commit 294d9a5, from before the longer
       divider, the single mode and the compact layout, some notes described older designs as
       current, rtl/phacal_lms.sv opened with 22 lines of operation, and pending rows ran to
       hundreds of words.
     - Medium, no figure could be trusted without a rerun
     - README.md, the datasheet and the notes quote the CI run of the landing that carries
       them and name it. Statements about older designs name the design. The LMS module opens
       with four sentences, and the pending rows keep the figure and the reason.
     - The clean-clone CI run of the landing, read figure by figure against README.md and
       the datasheet
     - Yes
   * - J5
     - .ci/run stood in for the model rows by counting at least 20 files named ``*.dout`` in
       the calibration run, but the bench writes three or more a seed, so 7 seeds passed.
     - Medium, a stand-in that could not catch what it stood in for
     - .ci/run names the 20 seeds itself, apart from the bench, and requires each seed's
       calibrated record and its DOUT file by name.
     - .ci/run on a scratch copy whose calibration bench ran 7 seeds, which failed on the
       first missing seed (design notes, section CI time)
     - Yes
   * - J6
     - The converts row is the distance from a fitted line, so offset was never bounded, a
       gain error below 5% passed, and DOUT mismatches in double conversion were printed but
       not held.
     - High, the whole-circuit row could pass a gross gain or offset error
     - Project rows converter_gain (0.99 to 1.01), converter_offset (-4 to 4 LSB) and
       converter_dout (no mismatch) at every corner, from the same fit, and
       converter_single_gain and converter_single_offset beside converter_single_dout.
     - The converter bench at every corner and crossing, converter_single at tt_1v80_27C
     - Yes
   * - K1
     - The kit's older MIM model set gives 2.8%·um/sqrt(area) with a perimeter term, and
       under it R8 to R10 at three sigma fall to 0.086, 0.168 and 0.037 LSB, about -0.01 LSB
       at ff_1v98_85C, before any route coupling of a drawn DAC.
     - High for the drawn DAC
     - dac-check prints Rk under both model sets at the three capacitor corners and on the
       extracted weights, and the bottom of the array is widened, when the DAC is drawn.
     - ``make dac-check`` on the schematic and the extraction under both model sets, built by
       the issue on the drawn core
     - No
   * - K2
     - The recovery case gave decision 2 only 50 mV and decision 3 1 mV, but a code can
       bring decision 2 about -0.26 V and then needs decision 3 right at R3 + 1 LSB, about
       +43 mV.
     - High for a comparator that holds its outputs between decisions
     - benches/comparator_recovery.sp drives decision k-1 with a large residue and decision k
       with R(k) + 1 LSB of the other sign, for k = 2 to 4 at their common modes and both
       signs. The residue is both the one that step k-1 brings to R(k) + 1 LSB (-0.44,
       -0.24 and -0.13 V) and the whole range still ahead of decision k-1 (-1.16, -0.64 and
       -0.36 V). The 1 mV cases and the decision time row stay.
     - Project row comparator_recovery at every corner, and at the six crossings of
       ``make crossings``
     - Yes
   * - K3
     - The pair is the whole circuit, but the plan ran it at typical only.
     - A rule of the specification's check
     - converter_iq runs at every locked corner with three DC inputs a channel, held by rows
       at every corner.
     - converter_iq at every corner and crossing, built by the issue on the I/Q pair
     - No
   * - K4
     - Crosstalk read on decoded values moves in steps of 0.3 LSB and cannot resolve 0.5 LSB.
     - An unreliable row
     - Q's value is read from decisions 1 to 11 and the top-plate residue at decision 12, with
       I stepping and at rest.
     - The converter_iq crosstalk row at typical, built by the issue on the I/Q pair
     - No
   * - L1
     - Results tables gave comparator offset and noise without common mode; decision 1 fails
       noise at ss_1v62_m40C.
     - Overstated rows
     - Rows name 0.20 and 0.02 V; the datasheet states the failure.
     - Model parameter run at 0.59 V
     - Yes
