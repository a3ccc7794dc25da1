# Phacal

Phacal is a 10-bit, 250 kS/s differential SAR ADC in SKY130 at 1.8 V, built at transistor
level for the I/Q baseband of a low-power sub-GHz receiver. The input is sampled on the top
plates of two sub-radix-2 capacitor DACs by bootstrapped switches and converted twice, once
with a small charge +a injected and once with -a. The two results let a background LMS loop
learn the bit weights. A PMOS-input preamplifier, a StrongARM latch and an SR latch make
each decision, and a SystemVerilog controller sequences the 32-cycle frame, learns the weights
and gives DOUT. doc/datasheet.md describes its use, pins and results.

```
 VINP ─[boot sw]─┬─ top_p ─────────┐
                 │ 11 caps, Ca, Cd  ├─[preamp]─[StrongARM]─[SR latch]──▶ controller (SystemVerilog)
 VINN ─[boot sw]─┼─ top_n ─────────┘  PMOS in   PMOS in     NOR          sequencer, 32 cycles a frame
                 │ 11 caps, Ca, Cd               ▲ CLK AND cmp_en        LMS engine, DOUT, VALID
  bottom-plate inverters on VREF ◀── dac_p, dac_n, inj_p, inj_n ◀──────  (kit buffers on VDDD)
  sample, preamp tail enable     ◀──────────────────────────────────────
```

## Results

All figures come from one CI run (`.ci/run`, CI=true, empty HOME) on a clean clone of commit
4dac336 (2026-12-22), which ran `signoff run` on signoff/comparator.toml and on
signoff/phacal.toml. Both read SIGNOFF PASS: every binding row below was met, the four planted
faults were caught, and the comparator is DRC and LVS clean (934 um2). The comparator
(preamplifier, StrongARM latch, SR latch and clock gate) is drawn in layout/comparator.tcl, and
every comparator figure comes from its extracted layout (capacitance only). The switches and
DACs are still schematics with junction areas and estimated wire loads, so the sampler, DAC
and converter figures come from those schematics with the extracted comparator in place. The
calibrated SNDR comes from the real-number model with parameters from those circuits' block
runs at the same corner. signoff's own table labels the comparator's and the model's rows
"met on the schematic". Both labels are tool rows of signoff/pending, and .ci/run checks that
the extraction and the model were what ran.

| Row | Limit | Source | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|---|
| Calibrated SNDR, -1 dBFS near fs/7, worst of 20 mismatch seeds (dB) | at least 56 (stretch 59) | model | | 60.06 | |
| Same, single-conversion mode with the learnt weights (own row, dB) | at least 56 | model | | 59.49 | |
| Same, from w1 to w9 set up to 2 LSB wrong (own row, dB) | at least 56 | model | | 60.17 | |
| Model against transistors, six DC inputs (LSB) | within 1 | model and schematic | 0.60 | 0.60 | 0.60 |
| Converter error, six DC inputs, both conversions, nominal weights (LSB) | at most 2 | schematic, extracted comparator | 0.235 | 0.267 | 0.243 |
| Converter gain, same six inputs and fit (own row) | 0.99 to 1.01 | schematic, extracted comparator | 0.9987 | 0.9975 | 1.0014 |
| Converter offset, same fit (own row, LSB) | -4 to 4 | schematic, extracted comparator | -0.006 | 0.085 | 0.007 |
| Frames whose DOUT differs from the decoded codes (own row) | 0 | schematic, extracted comparator | 0 | 0 | 0 |
| Over-range frames without the end codes (own row) | 0 | schematic, extracted comparator | 0 | 0 | 0 |
| Analog supply plus reference power, 250 kS/s, double conversion (uW) | at most 15 | schematic, extracted comparator | 6.80 | | |
| Same, single-conversion mode (reported) | none | schematic, extracted comparator | 4.05 | | |
| Comparator offset sigma, 30 mismatch samples, at the common modes of decisions 3 to 12 (0.20 and 0.02 V) (mV) | at most 5 | extracted | 2.63 | 2.83 | 2.97 |
| Comparator input noise, .noise estimate, at the same common modes (mV rms) | at most 0.4 | extracted | 0.257 | 0.213 | 0.295 |
| Same, worse of -40 and 85 C, at the same common modes (own row) | at most 0.4 | extracted | 0.281 | 0.267 | 0.295 |
| Comparator decision time, 1 mV (ns) | at most 15 | extracted | 2.06 | 6.56 | 1.40 |
| Same, in signoff/comparator.toml (ns) | at most 15 | extracted | 2.07 | 6.61 | 1.41 |
| Comparator decision checks, 50 mV and recovery at 1 mV (own row) | 0 | extracted | 0 | 0 | 0 |
| Comparator recovery, decision k at R(k) + 1 LSB after a large residue, k = 2 to 4 (own row) | 0 | extracted | 0 | 0 | 0 |
| Sampled-value SFDR, 0 dBFS near Nyquist (dBc) | at least 66 | schematic | 106.0 | 101.5 | 99.4 |
| S - a with the comparator on the top plates (own row, V) | at least 1.10 | schematic, extracted comparator | 1.128 | 1.130 | 1.127 |
| DAC settling to 0.25 LSB after step 1 and the restore (own row, ns) | at most 31.25 | schematic, extracted comparator | 8.71 | 12.05 | 12.98 |
| Largest gate-source, gate-drain, drain-source voltage in the switches, worse of -40 and 85 C (own rows, V) | at most 1.98 | schematic | 1.8822 | 1.9384 | 1.9375 |
| Comparator energy a decision (stretch, fJ) | at most 300 | extracted | 693 (missed) | | |

| Controller row | Limit | Source | Figure |
|---|---|---|---|
| logic_bench failures (RTL around the model, Verilator) | 0 | RTL and model | 0 |
| reset_test unknown outputs (Icarus) | 0 | RTL | 0 |
| Setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | routed sky130hd netlist | 0.419 |
| Hold slack, same (ns) | at least 0 | routed sky130hd netlist | 0.439 |
| Route violations | 0 | routed sky130hd netlist | 0 |
| Logic power on a simulated workload (uW, reported) | none | routed netlist, OpenSTA | 300.5 |

In single-conversion mode at tt_1v80_27C the converter reads 0.256 LSB of error, a gain of
0.9986 and an offset of 0.009 LSB, and DOUT matched its codes in every frame (own rows). The
calibration bench printed every seed between 60.06 and 60.25 dB, and 60.02 to 60.16 dB with the
nominal weights frozen. With exact weights and no noise the model gave 60.24 dB against
60.22 dB from the spectrum module's prediction. The learnt weights of every seed are a common
scale of 1.0014 to 1.0031 times its true weights, so the calibrated converter's gain error is
at most 0.31%, and after that scale every learnt weight is within 0.030 LSB of the true one.
14 seeds print as misses of the bench's own check against the true weights scaled by a_hat/a,
because the learnt scale sits up to 0.070% below that target, which on w1 is up to 0.16 LSB
(doc/model.md, section Calibration bench). CI took 18 min 27 s of wall time on 8 cores,
39 s of it for the build and the unit tests. The clean-clone CI of commit 96193c8 (2026-12-23)
read SIGNOFF PASS on both configurations with the same figure on every row, in 25 min 22 s on a
host whose threads run at about half the speed (doc/design_notes.md, section CI time).

The comparator benches (the recovery case among them), the DAC range, the sampler and the
converter were also run once, outside CI, at six crossings of the specification's ranges
(`make crossings` on commit 655efa8, doc/design_notes.md, section Crossings): every row held
except the energy stretch row.

## Use

The converter at the typical corner, with the controller in ngspice's d_cosim, printing the
raw codes, DOUT and the decoded value of each input (both conversions, nominal weights):

    make converter

The unit tests, which CI runs through `.ci/run` along with the whole sign-off run:

    make test

`make signoff` builds everything and runs `signoff run signoff/phacal.toml`. Other corners
take `CORNER=ss_1v62_m40C` or `CORNER=ff_1v98_85C`. `make gds` draws the comparator into
build/gds/comparator.gds, `signoff run signoff/comparator.toml` checks its DRC, LVS and
decision time, and `make render` redraws its picture in doc/. `make wiring` prints the wiring
capacitance of the comparator's switching nets, and `make energy-breakdown` splits its energy a
decision into the latch side, the preamplifier tail and the bias branch. `make flow` takes the controller
through the OpenROAD flow in build/flow (doc/flow.md). The real-number model has its own
targets outside CI: `make redundancy-check` (finding R4), `make clipping-check` (finding R7),
`make step-size` (the LMS step against weight noise) and `make plots`, which redraws the
datasheet's model plots. `make crossings` runs the blocks' benches once at six crossings of
the specification's ranges outside the locked corners (about 9 minutes on 8 cores with
`make -j6 crossing-runs`) and writes build/crossings/table.md.

## Tools

The project needs the `signoff` command, which judges every bench and row against the
specification's limits in signoff/phacal.limits.toml and signoff/comparator.limits.toml
(locked copies). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

It also needs ngspice 45 with d_cosim, Verilator (through ngspice's vlnggen, and on its own for
the model's testbench and logic_bench), Icarus Verilog (reset_test and the flow's workload),
xschem, Magic, netgen, KLayout with its Python module ($PYTHON_EXE, for the layout picture),
OpenROAD-flow-scripts under FLOW_HOME with OpenROAD, Yosys and OpenSTA, Tcl 8.6, Python 3
with numpy and pytest, matplotlib for `make plots` only, and the sky130A PDK under PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bootstrap_switch, dac, preamp, strongarm, sr_latch |
| spice/ | comparator and sar_adc, the levels above the leaf cells |
| layout/ | comparator.tcl for Magic, and the generator of the layout picture in doc/ |
| rtl/ | Controller (sequencer, LMS engine, clock gate, top) and the d_cosim wrapper |
| model/ | Real-number model of the samplers, DACs and comparator, and its testbench |
| flow/ | The OpenROAD flow script of the controller, its constraints and its workload |
| benches/ | ngspice decks, their post scripts and the spectrum module |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| tests/ | Unit tests, own cases and planted faults |
| doc/ | Datasheet, design notes, the design review table and the plots |
