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
