# Comparator

The comparator is a PMOS-input preamplifier with diode loads, followed by a StrongARM latch with a PMOS input pair and a NOR SR latch. The latch clock is CLK gated by the controller's enable in a kit AND gate (sky130_fd_sc_hd__and2_1), so its rising edge is CLK's own. The latch evaluates while CLK is high, with its outputs reset low while CLK is low, and the SR latch holds the decision for the controller's falling edge. The output outp is high when v(inp) > v(inn).

The three leaf cells are xschem schematics (xschem/preamp.sch, strongarm.sch, sr_latch.sch) and spice/comparator.spice connects them with estimated wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | DAC top plates, common mode 0.02 to 0.59 V |
| clk | in | CLK from a kit buffer, 8 MHz |
| en | in | Convert enable, gates the latch clock |
| tail_en | in | Preamplifier tail on while high (off while tracking) |
| ibias | inout | 1 uA sunk by the bench from a diode-connected PMOS |
| outp, outn | out | SR latch outputs, held from one rising edge of the latch clock to the next decision |
| vdda, vssa | supply | 1.62 to 1.98 V |

## Preamplifier

The input pair runs in weak inversion with about 1.3 uA a side, and the loads are narrow, long nfet_01v8_lvt diodes at a high overdrive, so the gain gm(pair)/gm(load) is near 4. The output common mode is one load VGS above ground (0.87 to 0.92 V). The tail mirrors IBIAS in a ratio of 3.5 and has a series switch driven by an inverted tail_en, so the tail is off while tracking. The pair shares one well tied to vdda.

### Choice of input pair

A pfet_01v8 pair and a pfet_01v8_lvt pair of the same size were swept from 0 to 0.65 V common mode at both extreme corners (`make preamp-sweep`). The lvt pair sits too low above the loads: its drain is near 0.9 V, so its source-drain voltage falls to 10 mV at 0 V on ss_1v62_m40C and 4 mV on ff_1v98_85C, and its gain collapses below 0.2 V at both corners. The pfet_01v8 pair keeps at least 0.2 V across itself everywhere, and its tail keeps 0.19 V at 0.25 V on ss_1v62_m40C (0.15 V is needed). Above 0.35 V the pfet_01v8 tail runs out of headroom at the slow corner and the gain falls to 1.5 at 0.6 V, which is enough for decisions 1 and 2. The pair is therefore pfet_01v8, which also has about half the mismatch of the lvt device for the same area.

Output of `make preamp-sweep` (tail and pair Vsd in V, current per branch in uA):

```
corner         pair             cm_V tail_vsd_V pair_vsd_V    branch_uA   gain
ss_1v62_m40C   pfet_01v8        0.00      0.392      0.296        1.217   4.35
ss_1v62_m40C   pfet_01v8        0.05      0.352      0.338        1.214   4.34
ss_1v62_m40C   pfet_01v8        0.10      0.313      0.379        1.211   4.33
ss_1v62_m40C   pfet_01v8        0.15      0.273      0.420        1.207   4.32
ss_1v62_m40C   pfet_01v8        0.20      0.233      0.461        1.202   4.31
ss_1v62_m40C   pfet_01v8        0.25      0.193      0.503        1.196   4.29
ss_1v62_m40C   pfet_01v8        0.30      0.154      0.544        1.185   4.27
ss_1v62_m40C   pfet_01v8        0.35      0.115      0.587        1.164   4.22
ss_1v62_m40C   pfet_01v8        0.40      0.077      0.637        1.097   4.10
ss_1v62_m40C   pfet_01v8        0.45      0.046      0.706        0.894   3.73
ss_1v62_m40C   pfet_01v8        0.50      0.023      0.800        0.569   3.01
ss_1v62_m40C   pfet_01v8        0.55      0.010      0.897        0.284   2.13
ss_1v62_m40C   pfet_01v8        0.60      0.004      0.977        0.119   1.46
ss_1v62_m40C   pfet_01v8        0.65      0.002      1.037        0.045   1.09
ff_1v98_85C    pfet_01v8        0.00      0.886      0.199        1.402   3.87
ff_1v98_85C    pfet_01v8        0.05      0.845      0.241        1.400   3.92
ff_1v98_85C    pfet_01v8        0.10      0.804      0.282        1.398   3.95
ff_1v98_85C    pfet_01v8        0.15      0.764      0.324        1.396   3.96
ff_1v98_85C    pfet_01v8        0.20      0.723      0.366        1.393   3.96
ff_1v98_85C    pfet_01v8        0.25      0.682      0.407        1.391   3.96
ff_1v98_85C    pfet_01v8        0.30      0.641      0.449        1.389   3.96
ff_1v98_85C    pfet_01v8        0.35      0.601      0.490        1.386   3.96
ff_1v98_85C    pfet_01v8        0.40      0.560      0.531        1.384   3.96
ff_1v98_85C    pfet_01v8        0.45      0.519      0.573        1.381   3.95
ff_1v98_85C    pfet_01v8        0.50      0.479      0.614        1.378   3.95
ff_1v98_85C    pfet_01v8        0.55      0.438      0.655        1.375   3.94
ff_1v98_85C    pfet_01v8        0.60      0.398      0.696        1.372   3.94
ff_1v98_85C    pfet_01v8        0.65      0.358      0.737        1.368   3.93
ss_1v62_m40C   pfet_01v8_lvt    0.00      0.556      0.010        1.229   0.11
ss_1v62_m40C   pfet_01v8_lvt    0.05      0.555      0.017        1.229   0.26
ss_1v62_m40C   pfet_01v8_lvt    0.10      0.554      0.033        1.229   0.64
ss_1v62_m40C   pfet_01v8_lvt    0.15      0.550      0.058        1.228   1.47
ss_1v62_m40C   pfet_01v8_lvt    0.20      0.542      0.092        1.228   2.53
ss_1v62_m40C   pfet_01v8_lvt    0.25      0.526      0.131        1.227   3.22
ss_1v62_m40C   pfet_01v8_lvt    0.30      0.500      0.171        1.225   3.55
ss_1v62_m40C   pfet_01v8_lvt    0.35      0.468      0.212        1.223   3.68
ss_1v62_m40C   pfet_01v8_lvt    0.40      0.432      0.253        1.221   3.73
ss_1v62_m40C   pfet_01v8_lvt    0.45      0.395      0.294        1.218   3.77
ss_1v62_m40C   pfet_01v8_lvt    0.50      0.356      0.335        1.215   3.76
ss_1v62_m40C   pfet_01v8_lvt    0.55      0.316      0.376        1.211   3.74
ss_1v62_m40C   pfet_01v8_lvt    0.60      0.277      0.417        1.207   3.73
ss_1v62_m40C   pfet_01v8_lvt    0.65      0.237      0.457        1.202   3.70
ff_1v98_85C    pfet_01v8_lvt    0.00      1.073      0.004        1.410   0.01
ff_1v98_85C    pfet_01v8_lvt    0.05      1.073      0.005        1.410   0.02
ff_1v98_85C    pfet_01v8_lvt    0.10      1.072      0.006        1.410   0.03
ff_1v98_85C    pfet_01v8_lvt    0.15      1.071      0.007        1.410   0.03
ff_1v98_85C    pfet_01v8_lvt    0.20      1.069      0.009        1.410   0.05
ff_1v98_85C    pfet_01v8_lvt    0.25      1.065      0.013        1.409   0.10
ff_1v98_85C    pfet_01v8_lvt    0.30      1.059      0.019        1.409   0.17
ff_1v98_85C    pfet_01v8_lvt    0.35      1.050      0.029        1.409   0.31
ff_1v98_85C    pfet_01v8_lvt    0.40      1.035      0.045        1.408   0.61
ff_1v98_85C    pfet_01v8_lvt    0.45      1.012      0.069        1.407   1.16
ff_1v98_85C    pfet_01v8_lvt    0.50      0.981      0.101        1.406   1.99
ff_1v98_85C    pfet_01v8_lvt    0.55      0.945      0.138        1.404   2.77
ff_1v98_85C    pfet_01v8_lvt    0.60      0.907      0.177        1.403   3.42
ff_1v98_85C    pfet_01v8_lvt    0.65      0.867      0.219        1.401   3.62

corner           cm_V   gain     bw_MHz
tt_1v80_27C      0.20   4.11       30.8
tt_1v80_27C      0.02   4.10       30.7
ss_1v62_m40C     0.20   4.31       31.4
ss_1v62_m40C     0.02   4.35       31.6
ff_1v98_85C      0.20   3.96       30.5
ff_1v98_85C      0.02   3.90       30.3
```

The second table is the built preamplifier with the StrongARM latch (in reset) as its load.

### Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| Input pair, pfet_01v8 | 4 x 8/1, two per side | Offset: 16 um2 a side; short L keeps the channel charge low; four devices suit a common-centroid quad |
| Loads, nfet_01v8_lvt | 0.42/7 | Overdrive near 0.4 V for a gain near 4 |
| Bias diode, pfet_01v8 | 4/1 | Low overdrive, so the tail keeps its headroom at 0.25 V on the slow corner |
| Tail mirror, pfet_01v8 | 14/1 | About 2.6 uA, which sets the 30 MHz bandwidth with the latch as load |
| Tail switch, pfet_01v8 | 4/0.15 | A few mV of drop |

The comparator draws 3.64 uA from vdda with the tail on at tt_1v80_27C (static_ua of comparator_delay), of which 1 uA is the bias branch. With the tail on 26 of 32 cycles the preamplifier and its bias therefore draw about 5.7 uW at typical, above the 5 uW budget. A smaller tail would cost bandwidth, because the load must stay at a high overdrive for the gain.

## StrongARM latch and SR latch

The preamplifier output sits near 0.9 V, so the latch input pair is a pfet_01v8_lvt device, 12/0.5. Its length is short because the pair runs at a low VSG on the slow corner (about 0.7 V at 1.62 V), where a longer pair decides too slowly. The cross-coupled PMOS are pfet_01v8_lvt too (2/0.5), so that regeneration starts early at the slow corner, and the cross-coupled NMOS are 1/0.5. The side nodes and outputs are reset low by minimum NMOS switches, and the latch has its own clock inverter for the tail (4/0.15) and the resets. Its offset is divided by the preamplifier gain, but it is still a large share of the comparator's offset, because its input pair also kicks charge back into the high-impedance preamplifier outputs.

The SR latch is two NOR gates of minimum devices. Both inputs are low during reset, which is its hold state, and each output drives a kit buffer in the benches.

## Figures

All figures are from the schematics with estimated wire loads, run by `signoff sim signoff/phacal.toml BENCH --corner CORNER` (with `--samples 30` for offset).

| Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Offset sigma, 30 samples (comparator_offset) | 2.44 mV | 2.32 mV | 3.32 mV | 5 mV |
| Noise, .noise estimate (comparator_noise) | 0.259 mV rms | 0.215 mV rms | 0.298 mV rms | 0.4 mV rms |
| Decision time, 1 mV (comparator_delay) | 1.13 ns | 4.56 ns | 0.88 ns | 15 ns |
| Energy a decision (comparator_delay) | 1115 fJ | 864 fJ | 1471 fJ | 300 fJ stretch, typical |
| Decisions 1 and 2 check failures (comparator_delay) | 0 | 0 | 0 | 0 |

The energy stretch row is not met. About 0.7 pJ of each decision is the preamplifier's static current over 125 ns, and the latch, clock gate and SR latch take the rest.

## Benches

**comparator_offset.** Each sample bisects the trip point with alterparam in 11 steps from +/-30 mV, at the common modes of decision 3 (0.20 V) and decision 12 (0.02 V). Every step is one decision from the operating point. The deck prints offset_d3_mv and offset_d12_mv, and offset_mv is the signed one of larger magnitude, so its sigma over samples keeps the sign of the worse common mode. A step whose latch ends with no valid output sets offset_mv to 1000.

**comparator_noise.** The figure is an estimate from .noise, since ngspice has no periodic noise analysis. The StrongARM latch samples the preamplifier output at the clock edge in well under a nanosecond, which is much shorter than the preamplifier time constant (about 5 ns), so it sees the preamplifier output noise over the whole band. We therefore integrate the differential output noise of the preamplifier, loaded by the latch in reset, from 1 kHz to 10 GHz and divide it by the low-frequency gain. The source resistors are made noiseless so that the figure is the comparator's own. Flicker noise hardly matters: starting the integral at 1 MHz in place of 1 kHz lowers the tt_1v80_27C figure from 0.259 to 0.256 mV rms. The latch's own noise is left out. Referred through the gain of 4 it should be small, but the deck does not show it.

**comparator_delay.** The bench runs decisions 1 to 12 of a conversion and then decisions 1 and 2 of a second one, with CLK, en and tail_en from kit buffers, 1 kOhm and 4.8 pF at each input, and kit buffers on the outputs. The tail is switched on at the falling edge before decision 1. Decisions 1 and 2 get 50 mV of opposite signs at 0.59 and 0.34 V, decisions 3 to 12 get 1 mV of alternating sign at their common modes, so the SR latch toggles at each decision, and the second conversion gets 1 mV at 0.59 and 0.34 V. decision_ns is the longest time from the latch clock input crossing 50% to the later of the two SR latch outputs crossing 50%, over decisions 3 to 12. d12_check_failures counts a wrong decision 1 or 2 at 50 mV, a wrong decision 3 (recovery after 50 mV), and a latch that has no valid level by the end of the high phase at 1 mV on decision 1 or 2. energy_fj is the charge drawn from vdda over decision 6 (125 ns, including the bias branch) times the supply. A decision that never arrives reads as 1000 ns.

## Planted fault

tests/faults/strongarm_pair_length.patch types the latch input pair length as 5 um in place of 0.5 um. The long pair loads the preamplifier outputs and starves the latch. On a patched copy, comparator_delay reads 259 ns at tt_1v80_27C and 253 ns at ff_1v98_85C (a decision that is wrong or missing, so the SR latch output crosses two cycles later), and 1000 ns on ss_1v62_m40C, where no decision arrives.

## Layout

The comparator is drawn by one Magic script, layout/comparator.tcl, which places the kit's device generators (sky130::*_draw) and the kit's sky130_fd_sc_hd__and2_1 with a tapvpwrvgnd_1 beside it. `make gds` writes build/gds/comparator.gds, and `make render` draws doc/comparator_layout.png from it. The preamplifier sizes are variables at the top of the script, so a resized preamplifier needs no other edit as long as each finger of the pair stays at least 3 um wide and the bias, mirror and switch devices at least 2.5 um, which leaves room for their via levels.

![Comparator layout](comparator_layout.png)

### Floorplan

The block is a column 45.4 um wide and 119.2 um tall (5408 um2), mirrored about its vertical centre line. From the top down it holds:

| Region | Contents |
|---|---|
| n-well 1 | Preamplifier tail switch driver (PMOS), tail switch, bias diode and tail mirror |
| substrate 1 | Preamplifier diode loads, tail switch driver (NMOS) |
| n-well 2 | Input quad, StrongARM input pair and tail, clock inverter (PMOS), SR latch PMOS, StrongARM cross-coupled PMOS |
| bridge rows | Four metal2 bridges that carry arm_p, arm_n, outp and outn across the centre line |
| substrate 2 | StrongARM cross-coupled NMOS and resets, SR latch NMOS, clock inverter (NMOS) |
| bottom row | and2_1 clock gate and its tap cell |

Each device row holds either one device on the centre line or a mirrored pair, one device in each half. Every net runs on a vertical metal3 trunk at a fixed x, on a 0.7 um pitch, and each device pad reaches its trunk by a horizontal metal2 stub. Metal1 is used only inside the devices, for the dummy ties and for the tap rows. The nets of the left half (pre_n, side_p, arm_p, outn and so on) have their trunks at negative x and their partners at the same positive x. A net that both halves use, or that a cross-coupled gate needs on the other side, has a trunk in each half. The two are joined either by a centre device that reaches both or by a bridge. This keeps every route of one half the mirror image of the other. The clocks (latch_clk, clk_b) and the tail enable and its complement switch at every decision, so they are two-sided too and couple equally into pre_p and pre_n.

Wells and substrate are tied inside the block by tap rows across its full width between groups of device rows (n-taps to vdda, p-taps to vssa), joined to the supply trunks at both edges. Every port is labelled on its metal3 trunk in the top cell, and so are pre_p, pre_n, arm_p, arm_n and latch_clk, which the benches probe.

### Matching

The input pair is a common-centroid quad of its four 8/1 fingers in two rows, inp-inn in the upper row and inn-inp in the lower one, with a dummy of the same size at each end of both rows. The dummies have gate, source and drain tied to vdda on metal1, so LVS drops them. The drains of the lower row cross over each other in metal2 at separate heights, and the inp and inn trunks span both rows, so that each input sees the same length of pre_p and pre_n. The StrongARM pair, its cross-coupled devices and resets, and both NOR gates of the SR latch are mirrored about the centre line.

Layout asymmetry shows up as a systematic offset, because the preamplifier gain is only about 4 and the latch is sensitive to a fraction of a femtofarad on its outputs. We checked it with comparator_offset at nominal process (no mismatch) on the extraction. The table gives the extracted wiring capacitance of the critical nets and the remaining offset.

| Figure | Value |
|---|---|
| Wiring capacitance, pre_p and pre_n | 18.5 fF each |
| Wiring capacitance, arm_p and arm_n | 15.7 fF each |
| Wiring capacitance, side_p and side_n | 12.4 fF each |
| Wiring capacitance, outp and outn | 14.5 fF each |
| Systematic offset, extracted (tt_1v80_27C, ss_1v62_m40C, ff_1v98_85C) | 0.01, -0.10, -0.69 mV |
| Systematic offset, schematic (ff_1v98_85C) | -0.75 mV |

The capacitances come from the pex netlist of `signoff run signoff/comparator.toml`, and the offsets are the larger of offset_d3_mv and offset_d12_mv from comparator_offset, run on the comparator alone at nominal process through a temporary configuration that was not committed, both on branch layout at commit a34bdad. The schematic figure is from the same bench with `--schematic`.

### Sign-off

`signoff run signoff/comparator.toml` on branch layout at commit a56aa4b reads SIGNOFF PASS: no DRC violation in the kit's KLayout deck or in Magic's full rules, LVS matches 38 devices and 10 ports, the planted fault is caught by LVS, and the decision time row holds at all three corners.

| Figure (extracted) | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Decision time, 1 mV (comparator_delay) | 2.49 ns | 6.13 ns | 2.29 ns | 15 ns |
| Energy a decision (comparator_delay) | 1432 fJ | 1077 fJ | 1935 fJ | 300 fJ stretch, typical |
| Decisions 1 and 2 check failures | 0 | 0 | 0 | 0 |

The extracted decision time is 2.6 times the schematic's at the slow corner (2.33 ns with no wire loads, `--schematic`). The energy figures come from `signoff sim signoff/comparator.toml comparator_delay` at each corner. An experiment on an earlier, uncommitted version of the layout, with the wiring capacitors of single nets deleted from its extracted netlist, showed that the wiring of arm_p and arm_n costs the most, then that of side_p and side_n, then that of outp and outn.

In signoff/phacal.toml the comparator is now the listed leaf block with its layout, so every comparator row of the converter runs on the extraction. The comparator decks no longer include spice/comparator.spice: signoff drops a deck's own copy of a listed cell, and a run of comparator_delay at tt_1v80_27C gave the same figures with and without the include. The runs below use `signoff sim signoff/phacal.toml BENCH --corner tt_1v80_27C` on branch layout at commit a34bdad, on the extracted comparator, except the converter, which was run once at commit c41171f (the same layout with grounded shields between the latch outputs). signoff's own lines call these rows "met on the schematic", although the netlist that it simulated holds the extracted comparator with its wiring capacitors.

| Bench | Figures at tt_1v80_27C |
|---|---|
| comparator_delay | decision_ns 2.484, energy_fj 1432, d12_check_failures 0 |
| comparator_noise (.noise estimate) | noise_mv_rms 0.233 (0.205 at -40 C, 0.253 at 85 C), against 0.294 on the schematic |
| comparator_offset, `--samples 2` to show that it runs | offset_mv -0.04 and 0.51 |
| dac_range | s_minus_a_v 1.127 (1.126 at ff_1v98_85C) |
| converter (run once, at tt_1v80_27C only) | max_error_lsb 0.183, power_uw 11.97, overrange_failures 0 |

### Failures met on the way

- The first instance of each device cell was missing from the top cell, because the generator left the box in the new cell. The script now makes the cell before it sets the box for placement.
- The first DRC run had metal1 spacing errors between the source and drain vias of the 0.15 um devices, metal1 area errors on unused gate contacts, and metal2 and metal3 notches between via pads on one net. The contact vias now grow their metal1 along the contact, unused gate contacts get a metal1 pad, short stubs are as tall as their pads, and the trunks are as wide as the via2 pads.
- The first clean extraction decided the same way at every 1 mV decision. latch_clk and clk_b had one trunk each, on opposite sides, which coupled 3.4 fF into pre_n and 3.0 fF into pre_p with opposite edges. Both clocks now have a trunk on either side.
- At ff_1v98_85C the next version still failed at 1 mV. The cross-coupled gates crossed the centre line at different heights, and one latch_clk trunk was longer than the other. Two-sided trunks with bridges replaced the crossings.
- arm_p and arm_n coupled 7.9 fF to each other along adjacent trunks, which slowed regeneration. The latch rows were moved to either side of the well edge, which cut it to about 2.5 fF. Grounded shields between the latch outputs were tried as well, but the slow corner was slower with them (6.32 ns at commit 4e5c519 against 6.13 ns without), so they were left out.
- A later version had -1.5 mV of systematic offset at ff_1v98_85C. The bridges were in the order arm_p, arm_n, outn, outp, so arm_n coupled 0.55 fF more to outn than arm_p did to outp. The order outn, arm_p, arm_n, outp with equal clearance to both tap rows brought it to -0.37 mV.
- After the preamplifier tail was gated within each decision, the extraction had -6.2 mV of systematic offset at tt_1v80_27C and missed the 1 mV decisions at all three corners. tail_en and its complement now switch at the decision edge and had one trunk each, so they kicked pre_n and pre_p in opposite directions. With two-sided trunks the offset is -0.04 mV.
