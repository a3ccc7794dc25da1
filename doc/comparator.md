# Comparator

The comparator is a PMOS-input preamplifier with diode loads, followed by a StrongARM latch with a PMOS input pair and a NOR SR latch. The latch clock is CLK gated by the controller's enable in a kit AND gate (sky130_fd_sc_hd__and2_1), so its rising edge is CLK's own. The latch evaluates while CLK is high, with its outputs reset low while CLK is low, and the SR latch holds the decision for the controller's falling edge. The output outp is high when v(inp) > v(inn).

The three leaf cells are xschem schematics (xschem/preamp.sch, strongarm.sch, sr_latch.sch), drawn in their topology with each size's reason beside its device, and spice/comparator.spice connects them. Neither level carries estimated wire loads, because the comparator is drawn (layout/comparator.tcl) and every bench runs it from its extracted layout.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | DAC top plates, common mode 0.02 to 0.59 V |
| clk | in | CLK from a kit buffer, 8 MHz |
| en | in | Convert enable, gates the latch clock |
| tail_en | in | Preamplifier tail on while high: the low half of each cycle that ends in a decision, off while tracking |
| ibias | inout | 0.25 uA sunk by the bench from a diode-connected PMOS |
| outp, outn | out | SR latch outputs, held from one rising edge of the latch clock to the next decision |
| vdda, vssa | supply | 1.62 to 1.98 V |

## Preamplifier

The input pair runs in weak inversion with about 1.1 uA a side, and the loads are narrow, long nfet_01v8_lvt diodes at a high overdrive, so the gain gm(pair)/gm(load) is 3.2 to 4 over the corners. The output common mode is one load VGS above ground. The tail mirrors IBIAS nine times and has a series switch driven by an inverted tail_en. The pair shares one well tied to vdda.

The bias diode and each of the nine mirror fingers are the same 1/1 pfet_01v8 device. With a single 10.5 um mirror against a 1 um diode, the narrow-width effect gave the tail about 0.8 uA in place of 2.6 uA at tt_1v80_27C, so the mirror is drawn as equal fingers in the schematic and in the layout alike.

### Tail gating (finding F5)

The tail only runs while the preamplifier has work to do. The controller raises preamp_en on the falling edge of CLK before each decision, when the DAC switches, and drops it on the rising edge that takes the decision (rtl/phacal_sequencer.sv). The latch decides within a few ns of that edge while the preamplifier outputs are still held by their own capacitance, and the SR latch keeps the result through the high phase. The tail is therefore on for 24 half-cycles of the 32-cycle frame (cycles 3 to 14 and 16 to 27, low halves). The first pulse starts half a cycle after the hold edge, so finding R3 holds.

Each pulse starts the preamplifier from cold, and this is what sets the tail current. While the tail is off the outputs sink towards ground through their diodes. At the falling edge the StrongARM latch resets, its input pair loses its channel, and that charge pulls both preamplifier outputs down to near 0 V, a little unevenly after a large decision. The outputs must then come up and the differential settle to the new input inside the 62.5 ns low phase. The hardest case in the benches is decision 3 at 1 mV after a 50 mV decision 2 of the other sign, at ff_1v98_85C, where the latch pair has the most overdrive and kicks hardest. At 2.25 uA of tail that decision is still right with 20 fF of wiring added on each output in the schematic, and at 1.5 and 1.75 uA it came out wrong with 6 and 15 fF added (section Energy). The layout puts about 10 fF on each output.

The channel charge that the pair borrows from the floating top plates at each turn-on is returned at the turn-off that follows, so the top plates carry the same charge at every decision as with a tail that stays on.

### Headroom when slow and hot (finding F1)

The stack from vdda to ground is the tail, the pair and a load. At the common mode of decision 12 the pair's source sits one VSG above 0.02 V, and its drain one load VGS above ground. From -40 to 85 C on ss at 1.62 V the pair's source falls by about 150 mV while the load's VGS, at its high overdrive, rises, because the load's lost mobility outweighs its lower threshold. The first loads (0.42/7 at 1.3 uA a side) left the pair 53 mV at 0 V on ss, 1.62 V, 85 C, and the .noise estimate read 0.443 mV rms there. The present 0.5/8 loads carry 1.1 uA a side at a slightly lower current density and leave the pair 113 mV at 0 V, with a gain of 3.2. Longer loads raise the gain but not the headroom: 0.42/12 read 0.494 mV rms of noise at ss_1v62_m40C's 85 C end.

Pair Vsd, branch current and gain from `make preamp-sweep` (commit 7bccf02), pfet_01v8 pair with the 0.5/8 loads:

| Corner | cm (V) | Tail Vsd (V) | Pair Vsd (V) | Branch (uA) | Gain |
|---|---|---|---|---|---|
| ss_1v62_m40C | 0.00 | 0.389 | 0.332 | 1.101 | 4.02 |
| ss_1v62_m40C | 0.20 | 0.233 | 0.497 | 1.087 | 3.97 |
| ss_1v62_m40C | 0.35 | 0.116 | 0.624 | 1.040 | 3.87 |
| ss_1v62_m40C | 0.60 | 0.005 | 0.988 | 0.114 | 1.39 |
| ss_1v62_85C | 0.00 | 0.564 | 0.113 | 1.115 | 3.20 |
| ss_1v62_85C | 0.10 | 0.489 | 0.193 | 1.112 | 3.83 |
| ss_1v62_85C | 0.20 | 0.411 | 0.275 | 1.107 | 3.90 |
| ff_1v98_85C | 0.00 | 0.893 | 0.248 | 1.154 | 3.55 |
| ff_1v98_85C | 0.20 | 0.731 | 0.415 | 1.150 | 3.57 |

With the StrongARM latch in reset as its load, the same run reads a gain of 3.47 to 4.01 and a bandwidth of 26 to 37 MHz at the common modes of decisions 3 and 12 (0.20 and 0.02 V).

### Choice of input pair

The same target sweeps a pfet_01v8_lvt pair of the same size. The lvt pair sits too low above the loads: its source-drain voltage is 4 mV at 0 V on ss_1v62_85C and ff_1v98_85C, and its gain stays below 0.7 up to 0.35 V there (commit 7bccf02). The pfet_01v8 pair keeps at least 0.11 V across itself everywhere. Above 0.35 V its tail runs out of headroom at the slow corner and the gain falls to 1.4 at 0.6 V, which is enough for decisions 1 and 2, whose errors the DAC's redundancy absorbs. The pair is therefore pfet_01v8, which also has about half the mismatch of the lvt device for the same area.

### Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| Input pair, pfet_01v8 | 4 x 8/1, two per side | Offset: 16 um2 a side; short L keeps the channel charge low; four devices suit a common-centroid quad |
| Loads, nfet_01v8_lvt | 0.5/8 | Gain near 3.5 at 1.1 uA a side, with the pair saturated at 0 V when slow and hot (finding F1) |
| Bias diode, pfet_01v8 | 1/1 | The mirror's own finger, so that the ratio holds |
| Tail mirror, pfet_01v8 | 9 x 1/1 | 2.25 uA, which decision 3 after a 50 mV decision 2 needs at ff_1v98_85C |
| Tail switch, pfet_01v8 | 2/0.15 | A few mV of drop |
| Enable inverter | 1/0.15 and 0.5/0.15 | Minimum |

## StrongARM latch and SR latch

The preamplifier output sits near 0.8 V, so the latch input pair is a pfet_01v8_lvt device, 5/0.5. A pfet_01v8 pair of the same size left the latch undecided at ss_1v62_m40C, where VDDA is 1.62 V and the pair's VSG is only about 0.8 V. The pair's area is a trade: its offset, divided by the preamplifier gain, is most of the comparator's offset, while its channel charge is what kicks the preamplifier outputs at every reset. A 3/0.5 pair gave 4.9 mV of offset sigma at ss_1v62_85C_low, and a 6/0.5 pair got decision 3 wrong at ff_1v98_85C (section Energy). The cross-coupled PMOS are pfet_01v8_lvt too (1/0.5), so that regeneration starts early at the slow corner, and the cross-coupled NMOS are 0.5/0.5. The side nodes and outputs are reset low by minimum NMOS switches (0.42/0.15), and the latch has its own clock inverter (1 and 0.84, L 0.15) for the tail (1/0.15) and the resets. The latch decides in 1.4 to 6.6 ns of its 15 ns at the locked corners, so every latch device is near its minimum.

The SR latch is two NOR gates, with 0.6/0.15 series PMOS and minimum NMOS. Both inputs are low during reset, which is its hold state, and each output drives a kit buffer in the benches.

## Energy

The energy a decision is the charge that comparator_delay draws from vdda over decision 6 (one high phase with the tail off and one low phase with it on, the bias branch included) times the supply. `make energy-breakdown` runs that bench on the extraction at tt_1v80_27C and then three variants of it, holding first the convert enable low (the latch is never clocked), then the tail enable too, then IBIAS at zero, and prints each step (benches/energy_breakdown.tcl, with tests/energy_breakdown.test).

| Share (fJ) | Schematic (commit b974994) | Extraction (commit d82c95f) | Extraction of the previous comparator (commit 8abb68f) | Budget |
|---|---|---|---|---|
| Latch, SR latch and clock gate, with their wiring | 174.9 | 287.3 | 485.7 | 100 (latches 70, clock gate 30) |
| Preamplifier tail, with its wiring | 316.3 | 348.4 | 379.5 | 125 |
| Bias branch | 56.3 | 56.3 | 225.0 | 45 |
| Left with all three held (leakage and the clock gate's input) | 1.2 | 1.3 | 1.4 | |
| Whole decision | 548.6 | 693.2 | 1091.5 | 300 |

The schematic column comes from the same script on a run of the bench with `--schematic`, and the last column from the script on a clone of commit 8abb68f, with IBIAS at 1 uA, a 14/1 mirror and a 12/0.5 latch pair. Wiring costs 144 fJ a decision, most of it on the latch side, whose nets switch over the full supply at every decision (section Wiring).

The stretch row (300 fJ at tt_1v80_27C) is still missed. The tail is the largest share, and it cannot shrink much while the binding rows hold. At 1 uA of tail the noise rose to 0.41 mV rms at ff_1v98_85C with 0.42/10 loads, and with larger loads or an output capacitance raised by wiring, decision 3 after the 50 mV decision 2 came out wrong at ff_1v98_85C and fs_1v98_85C. Larger gain is bounded by the pair's headroom when slow and hot (finding F1). The latch side is at minimum devices, and its wiring is the length of those devices.

The redesigns tried, each on the schematic with `signoff sim` at the three locked corners and the six crossings (2026-12-22), are below. The first three are from the earlier attempts recorded with the 1092 fJ comparator, and none of them landed, because the layout drawn for them was not DRC-clean. The fourth is the product.

| Redesign | Energy at tt_1v80_27C (fJ) | What stopped it |
|---|---|---|
| 1. IBIAS 0.2 uA, mirror 6/1 in three fingers on a 2/1 diode, footed 0.42/14 loads, StrongARM pair 2/0.5, equalizers, NAND SR latch | 238, schematic | Noise 0.386 mV rms at ff_1v98_85C, and decision 3 wrong after the 50 mV decision 2 at ss_1v62_85C_low |
| 2. The same with mirror 8/1 and 0.42/18 loads | 265, schematic | The same decision 3 failure |
| 3. The same with a larger tail | 325, schematic, before any wiring | No layout passed DRC |
| 4. IBIAS 0.25 uA into nine 1/1 mirror fingers, 0.5/8 loads, StrongARM pair 5/0.5, minimum latch and SR latch devices | 549 schematic, 693 extracted | Lands; every binding row holds at every corner and crossing |

Among the schematic variants of the fourth design, the tail, loads and latch pair were set by these runs. Energy is at tt_1v80_27C, and where a fixed capacitance was added on each preamplifier output to stand for its wiring, the row says so.

| Tail (uA) | Loads | Latch pair | Energy (fJ) | Outcome |
|---|---|---|---|---|
| 1.0 | 0.6/7 | 3/0.5 | 356, no wiring | Noise 0.55 mV rms, decision 3 wrong at ff_1v98_85C |
| 1.5 | 0.42/10 | 3/0.5 | 410, no wiring | Offset sigma 4.9 mV at ss_1v62_85C_low |
| 1.5 | 0.5/10 | 4/0.5 | 422, 6 fF | Decision 3 wrong at ff_1v98_85C |
| 1.75 | 0.42/8.5 | 4/0.5 | 457, 15 fF | Decision 3 wrong at ff_1v98_85C |
| 2.0 | 0.5/10 | 4/0.5 | 494, 15 fF | Offset sigma 4.2 mV at ss_1v62_85C_low (with 12 fF), decision 3 wrong with 20 fF |
| 2.25 | 0.5/8 | 5/0.5 | 548, 15 fF | Chosen: offset sigma at most 3.5 mV (with 12 fF), noise at most 0.29 mV rms, decision 3 right with 20 fF |
| 2.5 | 0.6/8 | 6/0.5 | 600, 15 fF | Passes, more energy |

## Figures

Every figure below comes from the CI run (`.ci/run` on a clean clone with an empty HOME) of commit 4dac336, which ran `signoff run` on signoff/phacal.toml and signoff/comparator.toml, on the extraction of the comparator. Energy is a stretch row at typical, so the other two corners' figures are printed by the same bench and gate nothing.

| Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Offset sigma, 30 samples (comparator_offset), at the common modes of decisions 3 to 12 (0.20 and 0.02 V) | 2.63 mV | 2.83 mV | 2.97 mV | 5 mV |
| Noise, .noise estimate (comparator_noise), at the same common modes | 0.257 mV rms | 0.213 mV rms | 0.295 mV rms | 0.4 mV rms |
| Noise at -40 C | 0.223 mV rms | 0.213 mV rms | 0.232 mV rms | 0.4 mV rms |
| Noise at 85 C | 0.281 mV rms | 0.267 mV rms | 0.295 mV rms | 0.4 mV rms |
| Decision time, 1 mV (comparator_delay) | 2.06 ns | 6.56 ns | 1.40 ns | 15 ns |
| Same, in signoff/comparator.toml | 2.07 ns | 6.61 ns | 1.41 ns | 15 ns |
| Decision checks (comparator_decision_checks) | 0 | 0 | 0 | 0 |
| Recovery from a large residue (comparator_recovery) | 0 | 0 | 0 | 0 |
| Energy a decision (comparator_delay) | 693 fJ | 536 fJ | 908 fJ | 300 fJ stretch, typical |
| Supply current with the tail on, before decision 6 | 2.62 uA | 2.54 uA | 2.74 uA | |

The six crossings of `make crossings` (commit 655efa8, build/crossings/table.md, in the design notes) read offset sigma of 2.63 to 3.79 mV (the most at ss_1v62_85C_low), noise of at most 0.295 mV rms at either temperature end, decision times of 1.26 to 5.38 ns, and no failure of the decision checks or the recovery case.

## Benches

**comparator_offset.** Each sample bisects the trip point with alterparam in 11 steps from +/-30 mV, at the common modes of decision 3 (0.20 V) and decision 12 (0.02 V). Every step is one decision from the operating point, with the tail off at the start and on for the 62.5 ns before the clock edge, as the controller drives it, so each step starts the preamplifier from cold. The deck prints offset_d3_mv and offset_d12_mv, and offset_mv is the signed one of larger magnitude, so its sigma over samples keeps the sign of the worse common mode. A step whose latch ends with no valid output sets offset_mv to 1000.

**comparator_noise.** The figure is an estimate from .noise, since ngspice has no periodic noise analysis. The StrongARM latch samples the preamplifier output at the clock edge in well under a nanosecond, which is much shorter than the preamplifier's time constant (about 5 ns), so it sees the preamplifier output noise over the whole band. We therefore integrate the differential output noise of the preamplifier, loaded by the latch in reset, from 1 kHz to 10 GHz and divide it by the low-frequency gain. The operating point is the end of a low phase: clock low, enable on and the tail on, as preamp_en holds it just before a decision. The source resistors are made noiseless so that the figure is the comparator's own. Flicker noise hardly matters: starting the integral at 1 MHz in place of 1 kHz lowered the tt_1v80_27C figure from 0.259 to 0.256 mV rms with the first sizes. The latch's own noise is left out. Referred through a gain near 3.5 it should be small, but the deck does not show it.

**comparator_delay.** The bench runs decisions 1 to 12 of a conversion and then decisions 1 and 2 of a second one, with CLK, en and tail_en from kit buffers, 1 kOhm and 4.8 pF at each input, and kit buffers on the outputs. tail_en is pulsed as the controller drives it, high from each falling edge of CLK to the rising edge of the next decision, starting at the falling edge before decision 1. Decisions 1 and 2 get 50 mV of opposite signs at 0.59 and 0.34 V, decisions 3 to 12 get 1 mV of alternating sign at their common modes, so the SR latch toggles at each decision, and the second conversion gets 1 mV at 0.59 and 0.34 V. decision_ns is the longest time from the latch clock input crossing 50% to the later of the two SR latch outputs crossing 50%, over decisions 3 to 12. d12_check_failures counts a wrong decision 1 or 2 at 50 mV, a wrong decision 3 (recovery after 50 mV), and a latch that has no valid level by the end of the high phase at 1 mV on decision 1 or 2, and the project row comparator_decision_checks holds it at 0 at every corner. energy_fj is described in section Energy. A decision that never arrives reads as 1000 ns.

**comparator_recovery.** A decision taken right after a large residue of the other sign is the hardest for a preamplifier whose loads hold some memory between decisions, and a wrong decision k beyond its redundancy R(k) is a wrong code. The bench runs twelve pairs of decisions with the clocks, loads and input network of comparator_delay. In each pair decision k-1 sees a large negative residue and decision k then R(k) + 1 LSB positive (R2 to R4 at 3 sigma from `make dac-check`, 72.4, 43.2 and 25.3 mV), for k = 2, 3 and 4 at their common modes. The large residue is either the one that step k-1 turns into R(k) + 1 LSB (-0.44, -0.24 and -0.13 V) or the whole range still ahead of decision k-1 (-1.16, -0.64 and -0.36 V), and the twelve pairs end with the six of swapped sign. recovery_failures counts the wrong decisions k, held to 0 by the project row comparator_recovery at every corner. With the sign of every R(k) + 1 LSB input flipped in a copy of the deck, it counted all 12 at ff_1v98_85C, so the check sees a wrong decision.

## Planted fault

tests/faults/strongarm_pair_length.patch types the latch input pair length as 5 um in place of 0.5 um, in xschem/strongarm.sch and in the StrongARM's length variable of layout/comparator.tcl alike, and its fault entry rebuilds with `make all`. The long pair loads the preamplifier outputs and starves the latch. With the patch applied to the redrawn comparator, the layout stays DRC-clean and matches the patched schematic, and comparator_delay on the extraction reads 38.5 to 262.5 ns over the three locked corners (262.5 ns at tt_1v80_27C), against 15 ns.

## Failures met on the way

**Noise when slow and hot (finding F1).** The first 0.42/7 loads sat so high at ss, 1.62 V, 85 C that the input pair went into triode at the common mode of decision 12, and the .noise estimate read 0.443 mV rms there against 0.4. The locked corners never showed it, because the slow corner is cold and the hot corner is fast at high supply. The row comparator_noise_temperature_ends holds the noise at both ends of the temperature range at every corner.

**Cold start with a smaller tail.** With the tail gated and the first latch (a 12/0.5 pair), a tail mirror of 8/1 (about 1.6 uA) brought the preamplifier up too slowly, and decision 3 after the 50 mV decision 2 came out wrong at tt_1v80_27C and ff_1v98_85C. The redesign found the cause in the StrongARM's reset kick (section Tail gating) and sized the latch pair and the tail together.

**A smaller bias that starved the tail.** An earlier attempt at 0.25 uA of IBIAS on a 1/1 diode with the 14/1 mirror left the tail near 0.75 uA, which was taken for a limit of the bias. It was the narrow-width effect between a 1 um diode and a 14 um mirror device. Equal 1/1 fingers give the full ratio.

## Layout

The comparator is drawn by one Magic script, layout/comparator.tcl, which places the kit's device generators (sky130::*_draw) and the kit's sky130_fd_sc_hd__and2_1 with a tapvpwrvgnd_1 beside it. `make gds` writes build/gds/comparator.gds, and `make render` draws doc/comparator_layout.png from it. The block is 20.96 um wide and 44.58 um tall (934 um2), mirrored about its vertical centre line except for the bias row. The L = 8 loads set the width. The first layout, with every net on a metal3 trunk the full height of the block, was 45.4 by 119.2 um (5408 um2).

Devices sit in rows. The gate contacts of a row face the routing that they need, and its supply contacts reach a tap row on the other side on metal1, so both supplies are horizontal rails. A signal joins its pads on short metal2 runs, and where it spans rows, on a metal3 riser that is only as long as its pads are apart. The rails of each supply are joined by metal3 straps at both edges of the block.

![Comparator layout](comparator_layout.png)

### Sizes in the script

Every device size is a variable at the top of the script. W is the total width of a schematic device. A wider device is drawn as equal parallel fingers on the 5 nm grid, at most `finger_max` (4 um) wide, and in the quad at most `quad_finger_max` (8 um), and LVS adds the fingers back into one device. The mirror is `mirror_count` separate fingers of `mirror_w`, the diode's own size. The StrongARM tail and both clock inverter devices are split into two halves mirrored about the centre line, so each half must be at least 0.42 um wide.

| Variables | Device | Present size (W/L in um) |
|---|---|---|
| pair_w, pair_l | Input pair, each of the four devices | 8/1 |
| load_w, load_l | Preamplifier loads | 0.5/8 |
| bias_w, bias_l | IBIAS diode | 1/1 |
| mirror_w, mirror_l, mirror_count | Tail mirror | 9 fingers of 1/1 |
| switch_w, switch_l | Tail switch | 2/0.15 |
| enable_pw, enable_nw, enable_l | Enable inverter | 1 and 0.5, L 0.15 |
| latch_input_w, latch_input_l | StrongARM input pair | 5/0.5 |
| latch_tail_w, latch_tail_l | StrongARM tail | 1/0.15 |
| cross_pw, cross_pl, cross_nw, cross_nl | Cross-coupled PMOS and NMOS | 1/0.5 and 0.5/0.5 |
| reset_w, reset_l | StrongARM resets | 0.42/0.15 |
| clock_pw, clock_nw, clock_l | StrongARM clock inverter | 1 and 0.84, L 0.15 |
| hold_pw, hold_nw, hold_l | SR latch | 0.6 and 0.42, L 0.15 |

### Floorplan

From the top down the block holds:

| Region | Contents |
|---|---|
| Substrate | Enable inverter NMOS |
| n-well 1, bias row | Three mirror fingers, enable inverter PMOS, tail switch on the centre line, IBIAS diode and two mirror fingers |
| n-well 1, quad | Input quad in two rows with a dummy at each end, and two mirror fingers on each side of the upper row |
| Crossing | pre_n and pre_p across the centre line on two metal2 tracks below the quad |
| Substrate | Preamplifier loads, one a side |
| n-well 2, input row | StrongARM input pair and tail (0.5/0.15 a side) |
| n-well 2, latch PMOS | Clock inverter PMOS, cross-coupled PMOS, SR latch PMOS |
| Channel | Six metal2 tracks: outn, vssa, arm_p, arm_n, vssa, outp |
| Substrate, latch NMOS | Clock inverter NMOS, resets, cross-coupled NMOS, SR latch NMOS |
| Bottom | and2_1 clock gate and its tap cell |

The left half holds the devices of pre_n's load, side_p, arm_p and outn, and the right half their mirror images. The bias row holds as many 1/1 fingers as fit within the loads' width, and the four that do not sit in the empty well beside the upper quad row, with their drains on a short riser to tail_top. The two ibias gate bars are joined on metal2 above the enable and switch gates, and tail_top runs on metal2 across the row. The upper quad row's source contacts carry the tail down to a short riser across the channel to the lower row. Each preamplifier output has a riser outside the quad on its own side, from the drain of its upper quad finger down past its load to the StrongARM gates. The drain of its lower finger, on the other side, drops on a short stub to a track below the quad that crosses to that riser. Each load has a short gate contact of the script's own in place of the generator's contact along the whole 8 um gate, which saves 1.4 fF on each output.

In the latch, clk_b rises on the centre line from the inverter drains to the StrongARM tail gates, and reaches the four resets on metal2 at the height of the inverter drains, below the channel. latch_clk comes up from the clock gate's output on a riser at each side to the NMOS clock gates and joins the PMOS gates on metal1 across the channel. Each arm and output node has a riser on its own side that joins its PMOS and NMOS contacts, and crosses to the gates of the other side on its channel track.

Wells and substrate are tied inside the block by tap rows across its full width (n-taps to vdda, p-taps to vssa). Every port is labelled on metal in the top cell, and so are pre_p, pre_n, arm_p, arm_n and latch_clk, which the benches probe.

### Wiring

layout/wiring.tcl sums the capacitors of an extracted netlist onto each net that they touch, to ground or to another net, so a coupling capacitor counts on both of its nets. `make wiring` prints the nets that switch at every decision from the netlist that `signoff extract signoff/comparator.toml comparator` writes. The extraction names the inner nodes of the StrongARM latch and preamplifier by their schematic paths (xlatch_clk_b, xlatch_tail, xlatch_side_p, xpreamp_tail, xpreamp_enable_b).

| Net | First layout, commit 95ff81b (fF) | Compact layout, commit 3698a19 (fF) | Present layout, commit d82c95f (fF) |
|---|---|---|---|
| latch_clk | 23.56 | 5.10 | 3.64 |
| clk_b | 25.13 | 6.23 | 5.56 |
| tail_en | 17.93 | 0.49 | 0.55 |
| enable_b | 21.04 | 1.35 | 1.69 |
| Preamplifier tail | 15.94 | 8.40 | 6.97 |
| StrongARM tail | 10.40 | 8.69 | 3.92 |
| pre_p, pre_n | 18.51, 18.50 | 12.63, 12.53 | 9.74, 9.69 |
| arm_p, arm_n | 15.73, 15.74 | 6.85, 6.84 | 6.31, 6.31 |
| side_p, side_n | 12.41, 12.41 | 5.86, 5.86 | 3.51, 3.52 |
| outp, outn | 14.46, 14.45 | 5.61, 5.31 | 5.27, 5.05 |
| These nets together | 236.2 | 91.7 | 71.7 |
| Every capacitor of the extraction | 714.9 | 188.8 | 168.2 |
| of which vdda to vssa | 522.1 | 107.6 | 94.6 |

The first two columns have the old device sizes. The switching nets carry 71.7 fF against the budget's aim of about 9 fF. In the kit's extraction rules a minimum-width wire of metal1, metal2 or metal3 has about 0.08 to 0.09 fF/um to the substrate alone, mostly fringe, so 1 fF is some 12 um of any layer. The nets that miss the aim most are those that must cross the large devices: pre_p and pre_n pass the 8 um quad fingers and the 8 um load gates, and the preamplifier tail joins four 8 um fingers. Part of the drop on the StrongARM tail and side nodes comes from the smaller devices rather than the layout. Splitting the quad into 4 um fingers raised pre_p from 12.7 to 13.1 fF with the old sizes, and was not kept.

### Matching

The input pair is a common-centroid quad, inp-inn in the upper row and inn-inp in the lower one, with a dummy of the same size at each end of both rows. The dummies have gate, source and drain tied to vdda on metal1, so LVS drops them. The gates of both rows face the channel between them, where inp crosses on metal2 and inn on metal1. The StrongARM latch, its clock devices and both NOR gates of the SR latch are mirrored about the centre line, and so are all their routes, except the two crossing tracks of the preamplifier outputs and the channel tracks, which lie at different heights. The track order outn, vssa, arm_p, arm_n, vssa, outp gives each arm the other arm and a shield as neighbours, and every gate link that crosses one arm's track has a mirror image that crosses the other's.

The systematic offset is the offset of the extraction at nominal process. `signoff sim signoff/phacal.toml comparator_offset --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C --samples 0` runs the bench once a corner on the extracted comparator with the mismatch switch off (MC_MM_SWITCH=0 in its deck).

| Corner | First layout (commit 95ff81b) | Compact layout (commit 3698a19) | Present layout (commit d82c95f) |
|---|---|---|---|
| tt_1v80_27C | -0.19 mV | -0.16 mV | -0.01 mV |
| ss_1v62_m40C | -0.10 mV | -0.13 mV | -0.01 mV |
| ff_1v98_85C | -0.69 mV | 0.01 mV | 0.04 mV |

Each figure is offset_mv, the larger of offset_d3_mv and offset_d12_mv, and the bisection resolves about 0.03 mV.

The latch is sensitive to asymmetry on its clocks and on its tail. 0.16 fF more of clk_b on arm_n than on arm_p gave -1.9 mV at tt_1v80_27C, and 0.05 fF more of the StrongARM tail on one preamplifier output than on the other gave 0.3 mV (see the failures below). A figure like this can be traced by deleting the wiring capacitors of one net, or of one pair of nets, or making them equal, in the extracted netlist of a bench's run folder and running its deck again.

### Sign-off

`signoff run signoff/comparator.toml` reads SIGNOFF PASS: no DRC violation in the kit's KLayout deck or in Magic's full rules, LVS matches, the planted fault (tests/faults/quad_finger_crossed.patch, which lands pre_n's lower-row stub on pre_p's track) is caught by LVS while DRC stays clean, and the decision time row holds at all three corners. In signoff/phacal.toml the comparator is the listed leaf block with its layout, so every comparator row of the converter runs on the extraction. signoff's own lines call those rows "met on the schematic", although the netlist that it simulated holds the extracted comparator (signoff/pending, tool row).

### Failures met on the way

- The first script painted via1 on the contacts as a 0.15 um square. Magic's via1 type is drawn with its enclosure, 0.26 um, and writes no cut below that size, so LVS found most nets open. The contact vias are now painted 0.26 um square.
- A script error left the previous GDS in place, because Magic reports the error and exits normally. The script now deletes the GDS before it starts, so `make gds` fails on any error.
- The PMOS generator draws its own well 0.5 um beyond the diffusion on the gate side, past the edge of the latch PMOS well, which gave n-well spacing errors. The well now reaches 0.6 um below that row.
- The metal1 of a contact on the clock gate's input pins was below the minimum area, so each pin gets a 0.32 um metal1 pad.
- The first clean extraction decided the same way at every 1 mV decision, with -1.9 mV of systematic offset at tt_1v80_27C. The reset gates took clk_b on a middle channel track, and their links from the NMOS row crossed the arm_n track but never the arm_p one, so clk_b coupled 1.37 fF into arm_n and 1.21 fF into arm_p. The resets now take clk_b on metal2 below the channel.
- With that fixed, ff_1v98_85C had +1.25 mV of offset, and the decision time row failed there at 1251 ns. An output that flips while the arms still regenerate kicks them back, and which arm it kicks depends on the previous decision. vssa shields between the arm and output tracks brought the offset to 0.01 mV.
- The resized schematic drawn with the old script gave the mirror as two 4.5/1 fingers, metal2 spacing errors, and a decision time of 251.9 ns at tt_1v80_27C, because the wide fingers starved the tail. The bias row now draws ten equal fingers.
- Where a tail_top riser's via2 landed next to a drain pad, the thin metal2 between them left a gap under 0.14 um. The metal2 between them is drawn as tall as the pads.
- With 0.42 um the narrowest latch NMOS, its contact pads came within 0.12 um of the gate pads, a metal2 spacing error. The pads sit at least 0.25 um below the top of the row.
- The redrawn block first had -0.31, -0.22 and -0.25 mV of systematic offset at the three corners, with the preamplifier outputs bridged just above the StrongARM input row. Making chosen capacitors symmetric in the bench's extracted netlist traced it to the StrongARM tail's coupling to the bridges (0.29 against 0.24 fF), and swapping the bridge heights flipped the sign to +0.37 mV. The outputs now cross below the quad.
- Tried and not kept: output risers over the dummies (+0.1 fF), crossing tracks 0.7 um apart (-0.05 fF), a latch device gap of 0.35 or 0.45 um (-0.6 to -0.9 fF with metal2 spacing errors), NMOS gates 0.3 um lower and a channel pitch of 0.6 um (+0.2 fF each over the switching nets).
