# Comparator

The comparator is a PMOS-input preamplifier with diode loads, followed by a StrongARM latch with a PMOS input pair and a NOR SR latch. The latch clock is CLK gated by the controller's enable in a kit AND gate (sky130_fd_sc_hd__and2_1), so its rising edge is CLK's own. The latch evaluates while CLK is high, with its outputs reset low while CLK is low, and the SR latch holds the decision for the controller's falling edge. The output outp is high when v(inp) > v(inn).

The three leaf cells are xschem schematics (xschem/preamp.sch, strongarm.sch, sr_latch.sch), drawn in their topology with each size's reason beside its device, and spice/comparator.spice connects them. Neither level carries estimated wire loads, because the comparator is drawn (layout/comparator.tcl) and every bench runs it from its extracted layout. Ideal capacitors would also fail LVS.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | DAC top plates, common mode 0.02 to 0.59 V |
| clk | in | CLK from a kit buffer, 8 MHz |
| en | in | Convert enable, gates the latch clock |
| tail_en | in | Preamplifier tail on while high: the low half of each cycle that ends in a decision, off while tracking |
| ibias | inout | 1 uA sunk by the bench from a diode-connected PMOS |
| outp, outn | out | SR latch outputs, held from one rising edge of the latch clock to the next decision |
| vdda, vssa | supply | 1.62 to 1.98 V |

## Preamplifier

The input pair runs in weak inversion with about 1.3 uA a side, and the loads are narrow, long nfet_01v8_lvt diodes at a high overdrive, so the gain gm(pair)/gm(load) is near 3.5. The output common mode is one load VGS above ground (0.76 to 0.89 V over the corners). The tail mirrors IBIAS in a ratio of 3.5 and has a series switch driven by an inverted tail_en. The pair shares one well tied to vdda.

### Tail gating (finding F5)

The tail only runs while the preamplifier has work to do. The controller raises preamp_en on the falling edge of CLK before each decision, when the DAC switches, and drops it on the rising edge that takes the decision (rtl/phacal_sequencer.sv). The latch decides within a few ns of that edge while the preamplifier outputs are still held by their own capacitance, and the SR latch keeps the result through the high phase. The tail is therefore on for 24 half-cycles of the 32-cycle frame (cycles 3 to 14 and 16 to 27, low halves), where it used to run for the 26 whole cycles from the hold to the end of conversion B. The first pulse still starts half a cycle after the hold edge, so finding R3 holds.

Each pulse starts the preamplifier from cold. The outputs come up from near ground and the differential then settles, both inside the 62.5 ns low phase, and this is what sets the tail current. A 10/1 mirror (about 1.9 uA) still passed the delay checks at tt_1v80_27C and ff_1v98_85C but settled less after a 50 mV decision, and an 8/1 mirror got decision 3 wrong (see the failures below), so the mirror stays at 14/1.

The channel charge that the pair borrows from the floating top plates at each turn-on is returned at the turn-off that follows, so the top plates carry the same charge at every decision as with a tail that stays on.

### Headroom when slow and hot (finding F1)

The stack from vdda to ground is the tail, the pair and a load. At the common mode of decision 12 the pair's source sits one VSG above 0.02 V, and its drain one load VGS above ground. From -40 to 85 C on ss at 1.62 V the pair's source falls by about 150 mV while the load's VGS, at its high overdrive, rises by about 90 mV, because the load's lost mobility outweighs its lower threshold (tail and pair Vsd at 0 V in the sweeps with the first loads). With the first 0.42/7 loads this left the pair 53 mV at 0 V on ss, 1.62 V, 85 C, so it was in triode there and the gain fell below 1 (table below). The .noise estimate read 0.443 mV rms at decision 12 on that crossing, against 0.26 mV rms at decision 3. The wider 0.6/7 loads sit about 0.1 V lower and keep 157 mV across the pair at 0 V, at a gain of 3.4 to 3.6. A larger tail current would not have helped, since it raises the loads' VGS faster than the pair's VSG. Changing the pair was not needed, and a wider pair would have moved the DAC's top-plate capacitance.

Pair Vsd and gain from `make preamp-sweep` at ss_1v62_85C, pfet_01v8 pair:

| cm (V) | Loads 0.42/7: pair Vsd | gain | Loads 0.6/7: pair Vsd | gain |
|---|---|---|---|---|
| 0.00 | 0.053 | 0.92 | 0.157 | 3.44 |
| 0.05 | 0.082 | 2.18 | 0.198 | 3.56 |
| 0.10 | 0.119 | 3.64 | 0.239 | 3.60 |
| 0.20 | 0.200 | 4.48 | 0.321 | 3.63 |

The 0.42/7 column was made with the loads set back to 0.42/7 on a working copy of commit e82da15, the 0.6/7 column on that commit itself.

### Choice of input pair

A pfet_01v8 pair and a pfet_01v8_lvt pair of the same size were swept from 0 to 0.65 V common mode at both extreme corners and at ss, 1.62 V, 85 C (`make preamp-sweep`). The lvt pair sits too low above the loads, so its source-drain voltage falls to 32 mV at 0 V on ss_1v62_m40C and 6 mV on ff_1v98_85C and ss_1v62_85C, and its gain collapses below 0.3 V. The pfet_01v8 pair keeps at least 0.15 V across itself everywhere, and its tail keeps 0.19 V at 0.25 V on ss_1v62_m40C (0.15 V is needed). Above 0.35 V the pfet_01v8 tail runs out of headroom at the slow corner and the gain falls to 1.3 at 0.6 V, which is enough for decisions 1 and 2. The pair is therefore pfet_01v8, which also has about half the mismatch of the lvt device for the same area.

Output of `make preamp-sweep` (tail and pair Vsd in V, current per branch in uA), commit e82da15, without wire loads:

```
corner         pair             cm_V tail_vsd_V pair_vsd_V    branch_uA   gain
ss_1v62_m40C   pfet_01v8        0.00      0.392      0.380        1.217   3.56
ss_1v62_m40C   pfet_01v8        0.05      0.353      0.422        1.214   3.55
ss_1v62_m40C   pfet_01v8        0.10      0.313      0.463        1.211   3.54
ss_1v62_m40C   pfet_01v8        0.15      0.273      0.504        1.207   3.53
ss_1v62_m40C   pfet_01v8        0.20      0.233      0.545        1.202   3.52
ss_1v62_m40C   pfet_01v8        0.25      0.193      0.586        1.196   3.50
ss_1v62_m40C   pfet_01v8        0.30      0.154      0.628        1.185   3.48
ss_1v62_m40C   pfet_01v8        0.35      0.115      0.670        1.164   3.44
ss_1v62_m40C   pfet_01v8        0.40      0.077      0.717        1.097   3.35
ss_1v62_m40C   pfet_01v8        0.45      0.046      0.779        0.895   3.05
ss_1v62_m40C   pfet_01v8        0.50      0.023      0.860        0.570   2.46
ss_1v62_m40C   pfet_01v8        0.55      0.010      0.942        0.284   1.77
ss_1v62_m40C   pfet_01v8        0.60      0.004      1.010        0.119   1.26
ss_1v62_m40C   pfet_01v8        0.65      0.002      1.064        0.045   0.98
ss_1v62_85C    pfet_01v8        0.00      0.560      0.157        1.386   3.44
ss_1v62_85C    pfet_01v8        0.05      0.522      0.198        1.384   3.56
ss_1v62_85C    pfet_01v8        0.10      0.482      0.239        1.381   3.60
ss_1v62_85C    pfet_01v8        0.15      0.443      0.280        1.378   3.63
ss_1v62_85C    pfet_01v8        0.20      0.403      0.321        1.375   3.63
ss_1v62_85C    pfet_01v8        0.25      0.364      0.361        1.371   3.63
ss_1v62_85C    pfet_01v8        0.30      0.324      0.402        1.367   3.62
ss_1v62_85C    pfet_01v8        0.35      0.285      0.443        1.363   3.62
ss_1v62_85C    pfet_01v8        0.40      0.245      0.484        1.357   3.61
ss_1v62_85C    pfet_01v8        0.45      0.206      0.525        1.350   3.60
ss_1v62_85C    pfet_01v8        0.50      0.167      0.566        1.336   3.58
ss_1v62_85C    pfet_01v8        0.55      0.129      0.610        1.307   3.54
ss_1v62_85C    pfet_01v8        0.60      0.093      0.661        1.227   3.44
ss_1v62_85C    pfet_01v8        0.65      0.063      0.727        1.042   3.19
ff_1v98_85C    pfet_01v8        0.00      0.887      0.285        1.402   3.33
ff_1v98_85C    pfet_01v8        0.05      0.846      0.326        1.400   3.34
ff_1v98_85C    pfet_01v8        0.10      0.804      0.368        1.398   3.34
ff_1v98_85C    pfet_01v8        0.15      0.764      0.410        1.396   3.34
ff_1v98_85C    pfet_01v8        0.20      0.723      0.451        1.393   3.34
ff_1v98_85C    pfet_01v8        0.25      0.682      0.493        1.391   3.34
ff_1v98_85C    pfet_01v8        0.30      0.642      0.534        1.389   3.34
ff_1v98_85C    pfet_01v8        0.35      0.601      0.576        1.386   3.33
ff_1v98_85C    pfet_01v8        0.40      0.560      0.617        1.384   3.33
ff_1v98_85C    pfet_01v8        0.45      0.520      0.658        1.381   3.33
ff_1v98_85C    pfet_01v8        0.50      0.479      0.699        1.378   3.32
ff_1v98_85C    pfet_01v8        0.55      0.439      0.740        1.375   3.31
ff_1v98_85C    pfet_01v8        0.60      0.398      0.781        1.372   3.31
ff_1v98_85C    pfet_01v8        0.65      0.358      0.822        1.368   3.30
ss_1v62_m40C   pfet_01v8_lvt    0.00      0.562      0.032        1.229   0.61
ss_1v62_m40C   pfet_01v8_lvt    0.05      0.559      0.058        1.229   1.35
ss_1v62_m40C   pfet_01v8_lvt    0.10      0.556      0.092        1.229   2.22
ss_1v62_m40C   pfet_01v8_lvt    0.15      0.552      0.131        1.229   2.75
ss_1v62_m40C   pfet_01v8_lvt    0.20      0.544      0.171        1.228   2.99
ss_1v62_m40C   pfet_01v8_lvt    0.25      0.528      0.212        1.227   3.08
ss_1v62_m40C   pfet_01v8_lvt    0.30      0.502      0.253        1.225   3.12
ss_1v62_m40C   pfet_01v8_lvt    0.35      0.470      0.294        1.223   3.13
ss_1v62_m40C   pfet_01v8_lvt    0.40      0.434      0.335        1.221   3.12
ss_1v62_m40C   pfet_01v8_lvt    0.45      0.396      0.376        1.218   3.12
ss_1v62_m40C   pfet_01v8_lvt    0.50      0.357      0.417        1.215   3.10
ss_1v62_m40C   pfet_01v8_lvt    0.55      0.318      0.458        1.211   3.09
ss_1v62_m40C   pfet_01v8_lvt    0.60      0.278      0.499        1.207   3.07
ss_1v62_m40C   pfet_01v8_lvt    0.65      0.239      0.540        1.203   3.05
ss_1v62_85C    pfet_01v8_lvt    0.00      0.695      0.006        1.395   0.03
ss_1v62_85C    pfet_01v8_lvt    0.05      0.694      0.008        1.395   0.04
ss_1v62_85C    pfet_01v8_lvt    0.10      0.692      0.010        1.394   0.06
ss_1v62_85C    pfet_01v8_lvt    0.15      0.690      0.013        1.394   0.09
ss_1v62_85C    pfet_01v8_lvt    0.20      0.684      0.020        1.394   0.19
ss_1v62_85C    pfet_01v8_lvt    0.25      0.675      0.031        1.393   0.35
ss_1v62_85C    pfet_01v8_lvt    0.30      0.660      0.048        1.393   0.68
ss_1v62_85C    pfet_01v8_lvt    0.35      0.638      0.073        1.391   1.27
ss_1v62_85C    pfet_01v8_lvt    0.40      0.608      0.106        1.389   2.08
ss_1v62_85C    pfet_01v8_lvt    0.45      0.573      0.143        1.387   2.74
ss_1v62_85C    pfet_01v8_lvt    0.50      0.537      0.182        1.385   3.26
ss_1v62_85C    pfet_01v8_lvt    0.55      0.498      0.223        1.382   3.39
ss_1v62_85C    pfet_01v8_lvt    0.60      0.458      0.264        1.379   3.43
ss_1v62_85C    pfet_01v8_lvt    0.65      0.419      0.305        1.376   3.45
ff_1v98_85C    pfet_01v8_lvt    0.00      1.147      0.006        1.413   0.02
ff_1v98_85C    pfet_01v8_lvt    0.05      1.146      0.007        1.413   0.04
ff_1v98_85C    pfet_01v8_lvt    0.10      1.144      0.010        1.413   0.06
ff_1v98_85C    pfet_01v8_lvt    0.15      1.141      0.012        1.413   0.08
ff_1v98_85C    pfet_01v8_lvt    0.20      1.136      0.019        1.412   0.17
ff_1v98_85C    pfet_01v8_lvt    0.25      1.128      0.029        1.412   0.31
ff_1v98_85C    pfet_01v8_lvt    0.30      1.114      0.045        1.411   0.58
ff_1v98_85C    pfet_01v8_lvt    0.35      1.092      0.069        1.411   1.09
ff_1v98_85C    pfet_01v8_lvt    0.40      1.063      0.101        1.409   1.82
ff_1v98_85C    pfet_01v8_lvt    0.45      1.028      0.138        1.408   2.46
ff_1v98_85C    pfet_01v8_lvt    0.50      0.989      0.178        1.406   2.84
ff_1v98_85C    pfet_01v8_lvt    0.55      0.950      0.219        1.405   3.10
ff_1v98_85C    pfet_01v8_lvt    0.60      0.910      0.261        1.403   3.15
ff_1v98_85C    pfet_01v8_lvt    0.65      0.869      0.303        1.401   3.17

corner           cm_V   gain     bw_MHz
tt_1v80_27C      0.20   3.42       34.4
tt_1v80_27C      0.02   3.43       34.5
ss_1v62_m40C     0.20   3.52       36.1
ss_1v62_m40C     0.02   3.56       36.3
ss_1v62_85C      0.20   3.62       27.7
ss_1v62_85C      0.02   3.51       27.3
ff_1v98_85C      0.20   3.34       33.5
ff_1v98_85C      0.02   3.34       33.5
```

The second table is the built preamplifier with the StrongARM latch (in reset) as its load.

### Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| Input pair, pfet_01v8 | 4 x 8/1, two per side | Offset: 16 um2 a side; short L keeps the channel charge low; four devices suit a common-centroid quad |
| Loads, nfet_01v8_lvt | 0.6/7 | Overdrive for a gain near 3.5, low enough to keep the pair saturated at 0 V when slow and hot (finding F1) |
| Bias diode, pfet_01v8 | 4/1 | Low overdrive, so the tail keeps its headroom at 0.25 V on the slow corner |
| Tail mirror, pfet_01v8 | 14/1 | About 2.6 uA, which the cold start of each gated pulse needs to settle within the low phase |
| Tail switch, pfet_01v8 | 4/0.15 | A few mV of drop |
| Enable inverter | 1/0.15 and 0.5/0.15 | Minimum |

The comparator draws 3.61 uA from vdda at the end of a low phase with the tail on at tt_1v80_27C (static_ua of comparator_delay), of which 1 uA is the bias branch. The bias branch runs all the time, since the bench sinks IBIAS continuously, and costs 1.8 uW and 225 fJ a decision. The tail's share of a frame is 24 half-cycles, about 1.8 uW at typical before the charge that each start-up takes.

## StrongARM latch and SR latch

The preamplifier output sits near 0.8 V, so the latch input pair is a pfet_01v8_lvt device, 12/0.5. Its length is short because the pair runs at a low VSG on the slow corner (about 0.7 V at 1.62 V), where a longer pair decides too slowly. The cross-coupled PMOS are pfet_01v8_lvt too (2/0.5), so that regeneration starts early at the slow corner, and the cross-coupled NMOS are 1/0.5. The side nodes and outputs are reset low by minimum NMOS switches, and the latch has its own clock inverter for the tail (4/0.15) and the resets. Its offset is divided by the preamplifier gain, but it is still a large share of the comparator's offset, because its input pair also kicks charge back into the high-impedance preamplifier outputs.

The SR latch is two NOR gates of minimum devices. Both inputs are low during reset, which is its hold state, and each output drives a kit buffer in the benches.

## Figures

All figures are from the schematics without wire loads, commit 39cef80 on branch circuit, run by `signoff sim signoff/phacal.toml BENCH --corner CORNER` (with `--samples 30` for offset). The noise at both ends of the temperature range comes from the row comparator_noise_temperature_ends, which runs the same bench at -40 and 85 C at each corner.

| Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Offset sigma, 30 samples (comparator_offset) | 2.52 mV | 2.46 mV | 3.14 mV | 5 mV |
| Noise, .noise estimate (comparator_noise) | 0.294 mV rms | 0.247 mV rms | 0.335 mV rms | 0.4 mV rms |
| Noise at -40 C | 0.259 mV rms | 0.247 mV rms | 0.271 mV rms | 0.4 mV rms |
| Noise at 85 C | 0.319 mV rms | 0.302 mV rms | 0.335 mV rms | 0.4 mV rms |
| Decision time, 1 mV (comparator_delay) | 0.95 ns | 2.33 ns | 0.79 ns | 15 ns |
| Energy a decision (comparator_delay) | 922 fJ | 679 fJ | 1237 fJ | 300 fJ stretch, typical |
| Decisions 1 and 2 check failures (comparator_delay) | 0 | 0 | 0 | 0 |

The crossing of finding F1 (ss, 1.62 V, 85 C, low resistors and capacitors) was run from a configuration under build/ that includes signoff/phacal.toml and adds that one corner. It reads 0.302 mV rms of noise (0.443 before the fix, commit 26f3e93), a decision time of 1.64 ns and no check failures. The same configuration with the review's five other crossings (ff at 1.62 V and 85 C with high resistors and capacitors, ss at 1.98 V and -40 C with low ones, ff at 1.98 V and -40 C with high ones, sf at 1.62 V and -40 C, fs at 1.98 V and 85 C) gives at most 0.332 mV rms of noise, at most 1.97 ns of decision time and no check failures, at commit d24c784.

The whole converter at tt_1v80_27C with the gated tail (`make all`, then `signoff sim signoff/phacal.toml converter --corner tt_1v80_27C`) converted within 0.203 LSB and drew 9.25 uW at commit 2786177, with the comparator's wire loads, and 9.11 uW at commit 39cef80, without them. With the tail on for whole cycles it drew 10.49 uW (commit c00c9e6).

The energy stretch row is not met, and it cannot be met with this bias and latch. IBIAS alone costs 225 fJ a decision, and the latch, clock gate and SR latch about 296 fJ (the 1115 fJ of commit c00c9e6 less its 819 fJ of static current), 521 fJ before any preamplifier current. Gating brought the figure from 1115 to 922 fJ. The three attempts are listed in signoff/pending.

## Benches

**comparator_offset.** Each sample bisects the trip point with alterparam in 11 steps from +/-30 mV, at the common modes of decision 3 (0.20 V) and decision 12 (0.02 V). Every step is one decision from the operating point, with the tail off at the start and on for the 62.5 ns before the clock edge, as the controller drives it, so each step starts the preamplifier from cold. The deck prints offset_d3_mv and offset_d12_mv, and offset_mv is the signed one of larger magnitude, so its sigma over samples keeps the sign of the worse common mode. A step whose latch ends with no valid output sets offset_mv to 1000.

**comparator_noise.** The figure is an estimate from .noise, since ngspice has no periodic noise analysis. The StrongARM latch samples the preamplifier output at the clock edge in well under a nanosecond, which is much shorter than the preamplifier time constant (about 5 ns), so it sees the preamplifier output noise over the whole band. We therefore integrate the differential output noise of the preamplifier, loaded by the latch in reset, from 1 kHz to 10 GHz and divide it by the low-frequency gain. The operating point is the end of a low phase: clock low, enable on and the tail on, as preamp_en holds it just before a decision. The source resistors are made noiseless so that the figure is the comparator's own. Flicker noise hardly matters: starting the integral at 1 MHz in place of 1 kHz lowered the tt_1v80_27C figure from 0.259 to 0.256 mV rms with the first sizes. The latch's own noise is left out. Referred through the gain of 4 it should be small, but the deck does not show it.

**comparator_delay.** The bench runs decisions 1 to 12 of a conversion and then decisions 1 and 2 of a second one, with CLK, en and tail_en from kit buffers, 1 kOhm and 4.8 pF at each input, and kit buffers on the outputs. tail_en is pulsed as the controller drives it, high from each falling edge of CLK to the rising edge of the next decision, starting at the falling edge before decision 1. Decisions 1 and 2 get 50 mV of opposite signs at 0.59 and 0.34 V, decisions 3 to 12 get 1 mV of alternating sign at their common modes, so the SR latch toggles at each decision, and the second conversion gets 1 mV at 0.59 and 0.34 V. decision_ns is the longest time from the latch clock input crossing 50% to the later of the two SR latch outputs crossing 50%, over decisions 3 to 12. d12_check_failures counts a wrong decision 1 or 2 at 50 mV, a wrong decision 3 (recovery after 50 mV), and a latch that has no valid level by the end of the high phase at 1 mV on decision 1 or 2. energy_fj is the charge drawn from vdda over decision 6 (125 ns, one high phase with the tail off and one low phase with it on, including the bias branch) times the supply. A decision that never arrives reads as 1000 ns.

## Planted fault

tests/faults/strongarm_pair_length.patch types the latch input pair length as 5 um in place of 0.5 um. The long pair loads the preamplifier outputs and starves the latch. On a patched copy of commit e82da15 (schematic, no wire loads), comparator_delay reads 503 ns at tt_1v80_27C and 269 ns at ss_1v62_m40C (a decision that is wrong, so the SR latch output crosses two or four cycles later), while ff_1v98_85C still decides in 2.6 ns. The patch is tied to the lines of xschem/strongarm.sch and was made again for the redrawn schematic. Once the comparator ran from its extraction, a slip in the schematic alone no longer reached any bench, so the patch types the same length in the StrongARM's length variable of layout/comparator.tcl as well, and its fault entry rebuilds with `make all`. On a copy of commit 3698a19 with the patch applied, the layout is DRC-clean and matches the patched schematic, and `signoff sim signoff/phacal.toml comparator_delay --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C` on the extraction reads 505.3 ns at tt_1v80_27C and 278.6 ns at ss_1v62_m40C, with a wrong decision 3 at both, and 3.86 ns at ff_1v98_85C.

## Failures met on the way

**Noise when slow and hot (finding F1).** The first 0.42/7 loads sat so high at ss, 1.62 V, 85 C that the input pair went into triode at the common mode of decision 12, and the .noise estimate read 0.443 mV rms there against 0.4. The locked corners never showed it, because the slow corner is cold and the hot corner is fast at high supply. The loads are now 0.6/7, and the row comparator_noise_temperature_ends holds the noise at both ends of the temperature range at every corner.

**Cold start with a smaller tail.** With the tail gated, a tail mirror of 8/1 (about 1.6 uA) brought the preamplifier up too slowly. Decision 3, a 1 mV input after the 50 mV decision 2 of the other sign, came out wrong at tt_1v80_27C and ff_1v98_85C (decision_ns 251, d12_check_failures 1). The mirror was kept at 14/1.

## Layout

The comparator is drawn by one Magic script, layout/comparator.tcl, which places the kit's device generators (sky130::*_draw) and the kit's sky130_fd_sc_hd__and2_1 with a tapvpwrvgnd_1 beside it. `make gds` writes build/gds/comparator.gds, and `make render` draws doc/comparator_layout.png from it. The block is 19.66 um wide and 53.38 um tall (1049 um2), mirrored about its vertical centre line. The first layout, with every net on a metal3 trunk the full height of the block, was 45.4 by 119.2 um (5408 um2).

Devices sit in rows. The gate contacts of a row face the routing that they need, and its supply contacts reach a tap row on the other side on metal1, so both supplies are horizontal rails. A signal joins its pads on short metal2 runs, and where it spans rows, on a metal3 riser that is only as long as its pads are apart. The rails of each supply are joined by metal3 straps at both edges of the block.

![Comparator layout](comparator_layout.png)

### Sizes in the script

Every device size is a variable at the top of the script, so new schematic sizes need no other edit. W is the total width of a schematic device. A wider device is drawn as equal parallel fingers on the 5 nm grid, at most `finger_max` (4 um) wide, in the bias row at most `bias_finger_max` (7 um) and in the quad at most `quad_finger_max` (8 um), and LVS adds the fingers back into one device. The StrongARM tail and both clock inverter devices are split into two halves mirrored about the centre line, so each half must be at least 0.42 um wide.

| Variables | Device | Present size (W/L in um) |
|---|---|---|
| pair_w, pair_l | Input pair, each of the four devices | 8/1 |
| load_w, load_l | Preamplifier loads | 0.6/7 |
| bias_w, bias_l | IBIAS diode | 4/1 |
| mirror_w, mirror_l | Tail mirror | 14/1 |
| switch_w, switch_l | Tail switch | 4/0.15 |
| enable_pw, enable_nw, enable_l | Enable inverter | 1 and 0.5, L 0.15 |
| latch_input_w, latch_input_l | StrongARM input pair | 12/0.5 |
| latch_tail_w, latch_tail_l | StrongARM tail | 4/0.15 |
| cross_pw, cross_pl, cross_nw, cross_nl | Cross-coupled PMOS and NMOS | 2/0.5 and 1/0.5 |
| reset_w, reset_l | StrongARM resets | 0.5/0.15 |
| clock_pw, clock_nw, clock_l | StrongARM clock inverter | 2 and 1, L 0.15 |
| hold_pw, hold_nw, hold_l | SR latch | 1 and 0.5, L 0.15 |

The script at commit 3698a19 was checked DRC-clean and LVS-clean against schematic netlists with the same sizes for a StrongARM input pair of 2/0.5 and 8/0.5, a bias diode and tail mirror of 2/1 and 12/1 and of 0.5/1 and 3/1, and an input pair of 4, 5 and 6 um a device, and DRC-clean with the latch, clock and SR latch devices doubled in width. The two pads of the tail switch are placed for a switch at least 2 um wide.

### Floorplan

From the top down the block holds:

| Region | Contents |
|---|---|
| Substrate | Enable inverter NMOS |
| n-well 1, bias row | Enable inverter PMOS, tail switch on the centre line, tail mirror (two fingers of 7/1) and IBIAS diode |
| n-well 1, quad | Input quad in two rows with a dummy at each end |
| Substrate | Preamplifier loads, one a side |
| Bridges | pre_n and pre_p across the centre line on metal2 |
| n-well 2, input row | StrongARM input pair (three fingers of 4/0.5 a side) and tail (2/0.15 a side) |
| n-well 2, latch PMOS | Clock inverter PMOS, cross-coupled PMOS, SR latch PMOS |
| Channel | Six metal2 tracks: outn, vssa, arm_p, arm_n, vssa, outp |
| Substrate, latch NMOS | Clock inverter NMOS, resets, cross-coupled NMOS, SR latch NMOS |
| Bottom | and2_1 clock gate and its tap cell |

The left half holds the devices of pre_n's load, side_p, arm_p and outn, and the right half their mirror images. The enable inverter sits beside the tail switch, so tail_en is a 1.5 um metal1 link between the two inverter gates and enable_b a short riser. The tail runs on the centre line from the switch to the quad, whose tails are joined at the top of each row. Each preamplifier output has a riser on either side of the centre line. The outer one takes the drain of its upper quad finger down past its load to the StrongARM gates of its own side, and the inner one takes the drain of its lower quad finger, on the other side, down to the bridges.

In the latch, clk_b rises on the centre line from the inverter drains to the StrongARM tail gates, and reaches the four resets on metal2 at their gate contacts, below the channel. latch_clk joins the two inverter gates on metal1 across the channel and comes up from the clock gate's output on a riser at each side. Each arm and output node has a riser on its own side that joins its PMOS and NMOS contacts, and crosses to the gates of the other side on its channel track.

Wells and substrate are tied inside the block by tap rows across its full width (n-taps to vdda, p-taps to vssa). Every port is labelled on metal in the top cell, and so are pre_p, pre_n, arm_p, arm_n and latch_clk, which the benches probe.

### Wiring

layout/wiring.tcl sums the capacitors of an extracted netlist onto each net that they touch, to ground or to another net, so a coupling capacitor counts on both of its nets. `make wiring` prints the nets that switch at every decision from the netlist that `signoff extract signoff/comparator.toml comparator` writes. The extraction names the inner nodes of the StrongARM latch and preamplifier by their schematic paths (xlatch_clk_b, xlatch_tail, xlatch_side_p, xpreamp_tail, xpreamp_enable_b).

| Net | First layout (fF) | Compact layout (fF) |
|---|---|---|
| latch_clk | 23.56 | 5.10 |
| clk_b | 25.13 | 6.23 |
| tail_en | 17.93 | 0.49 |
| enable_b | 21.04 | 1.35 |
| Preamplifier tail | 15.94 | 8.40 |
| StrongARM tail | 10.40 | 8.69 |
| pre_p, pre_n | 18.51, 18.50 | 12.63, 12.53 |
| arm_p, arm_n | 15.73, 15.74 | 6.85, 6.84 |
| side_p, side_n | 12.41, 12.41 | 5.86, 5.86 |
| outp, outn | 14.46, 14.45 | 5.61, 5.31 |
| These nets together | 236.2 | 91.7 |
| Every capacitor of the extraction | 714.9 | 188.8 |
| of which vdda to vssa | 522.1 | 107.6 |

The compact figures are from commit 3698a19. The first layout's are from the same commands on a copy of commit 95ff81b.

The switching nets carry 91.7 fF against the aim of about 9 fF. In the kit's extraction rules a minimum-width wire of metal1, metal2 or metal3 has about 0.08 to 0.09 fF/um to the substrate alone, mostly fringe, so 1 fF is some 12 um of any layer. The nets that miss it most are those that must cross the large devices: pre_p and pre_n pass the 8 um quad fingers and the 7 um load gates, and the two tails join four 8 um fingers and six 4 um fingers. Shorter diffusion contacts on the quad and StrongARM pair (40% coverage) and shorter gate contacts on the loads (20%) did not lower the wiring, which suggests that the extraction counts metal over a device's own diffusion or gate as shielded. Splitting the quad into 4 um fingers raised pre_p from 12.7 to 13.1 fF and the tail from 9.0 to 11.0 fF. None of the three was kept.

### Matching

The input pair is a common-centroid quad, inp-inn in the upper row and inn-inp in the lower one, with a dummy of the same size at each end of both rows. The dummies have gate, source and drain tied to vdda on metal1, so LVS drops them. The gates of both rows face the channel between them, where inp crosses on metal2 and inn on metal1. The StrongARM latch, its clock devices and both NOR gates of the SR latch are mirrored about the centre line, and so are all their routes, except the two preamplifier bridges and the channel tracks, which lie at different heights. The track order outn, vssa, arm_p, arm_n, vssa, outp gives each arm the other arm and a shield as neighbours, and every gate link that crosses one arm's track has a mirror image that crosses the other's.

The systematic offset is the offset of the extraction at nominal process. `signoff sim signoff/phacal.toml comparator_offset --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C --samples 0 -j 2` runs the bench once a corner on the extracted comparator with the mismatch switch off (MC_MM_SWITCH=0 in its deck), and gave the same figures as a configuration under build/ that includes signoff/comparator.toml and adds the comparator_offset bench with its post script.

| Corner | First layout (commit 95ff81b) | Compact layout (commit 3698a19) |
|---|---|---|
| tt_1v80_27C | -0.19 mV | -0.16 mV |
| ss_1v62_m40C | -0.10 mV | -0.13 mV |
| ff_1v98_85C | -0.69 mV | 0.01 mV |

Each figure is offset_mv, the larger of offset_d3_mv and offset_d12_mv, and the bisection resolves about 0.03 mV.

The latch is sensitive to asymmetry on its clocks. 0.16 fF more of clk_b on arm_n than on arm_p gave -1.9 mV at tt_1v80_27C (see the failures below). A figure like this can be traced by deleting the wiring capacitors of one net, or of one pair of nets, from the extracted netlist in a bench's run folder and running its deck again.

### Sign-off

`signoff run signoff/comparator.toml -j 2` on commit 3698a19 reads SIGNOFF PASS: no DRC violation in the kit's KLayout deck or in Magic's full rules, LVS matches, the planted fault (tests/faults/quad_finger_crossed.patch) is caught by LVS while DRC stays clean, and the decision time row holds at all three corners.

The figures below come from `signoff sim signoff/phacal.toml comparator_delay --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C -j 2`, which uses the extraction, on commit 3698a19 for the compact layout and on a copy of commit 95ff81b for the first one. The schematic's come from the same command with `--schematic` on commit 3698a19. signoff's own lines call these rows "met on the schematic", although the netlist that it simulated holds the extracted comparator.

| Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Decision time, 1 mV, compact layout | 1.53 ns | 4.17 ns | 1.11 ns | 15 ns |
| Decision time, first layout | 2.48 ns | 6.10 ns | 2.35 ns | |
| Decision time, schematic | 0.95 ns | 2.33 ns | 0.79 ns | |
| Energy a decision, compact layout | 1092 fJ | 808 fJ | 1450 fJ | 300 fJ stretch, typical |
| Energy a decision, first layout | 1433 fJ | 1076 fJ | 1934 fJ | |
| Energy a decision, schematic | 922 fJ | 679 fJ | 1237 fJ | |
| Decisions 1 and 2 check failures, compact layout | 0 | 0 | 0 | 0 |

At typical the wiring now costs 170 fJ a decision over the schematic, against 510 fJ for the first layout. comparator_noise on the compact extraction (`signoff sim signoff/phacal.toml comparator_noise --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C`, commit 3698a19) reads 0.239, 0.203 and 0.271 mV rms, and at most 0.271 mV rms at -40 and 85 C. The converter benches were not run again on this layout.

In signoff/phacal.toml the comparator is the listed leaf block with its layout, so every comparator row of the converter runs on the extraction.

### Failures met on the way

- The first script painted via1 on the contacts as a 0.15 um square. Magic's via1 type is drawn with its enclosure, 0.26 um, and writes no cut below that size, so LVS found most nets open. The contact vias are now painted 0.26 um square.
- A script error left the previous GDS in place, because Magic reports the error and exits normally. The script now deletes the GDS before it starts, so `make gds` fails on any error.
- The PMOS generator draws its own well 0.5 um beyond the diffusion on the gate side, past the edge of the latch PMOS well, which gave n-well spacing errors. The well now reaches 0.6 um below that row.
- The metal1 of a contact on the clock gate's input pins was below the minimum area, so each pin gets a 0.32 um metal1 pad.
- The first clean extraction decided the same way at every 1 mV decision, with -1.9 mV of systematic offset at tt_1v80_27C. The reset gates took clk_b on a middle channel track, and their links from the NMOS row crossed the arm_n track but never the arm_p one, so clk_b coupled 1.37 fF into arm_n and 1.21 fF into arm_p. Deleting clk_b's wiring capacitors from the extracted netlist brought the offset to 0.01 mV. The resets now take clk_b on metal2 at their gate contacts, below the channel, and the offset is -0.07 mV.
- With that fixed, ff_1v98_85C had +1.25 mV of offset, and the decision time row failed there at 1251 ns. Making every wiring capacitor of the extraction symmetric still left 1.04 mV, while deleting the couplings between the arm and output tracks left 0.37 mV. An output that flips while the arms still regenerate kicks them back, and which arm it kicks depends on the previous decision. vssa shields between the arm and output tracks brought the offset to 0.01 mV.
