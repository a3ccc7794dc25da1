# Phacal

Phacal is a 10-bit, 250 kS/s differential SAR ADC in SKY130 at 1.8 V, built at transistor
level for the I/Q baseband of a low-power sub-GHz receiver. The input is sampled on the top
plates of two sub-radix-2 capacitor DACs by bootstrapped switches and converted twice, once
with a small charge +a injected and once with -a. The two results let a background LMS loop
learn the bit weights. A PMOS-input preamplifier, a StrongARM latch and an SR latch make
each decision, and a SystemVerilog controller sequences the 32-cycle frame.

```
 VINP ─[boot sw]─┬─ top_p ─────────┐
                 │ 11 caps, Ca, Cd  ├─[preamp]─[StrongARM]─[SR latch]──▶ controller (SystemVerilog)
 VINN ─[boot sw]─┼─ top_n ─────────┘  PMOS in   PMOS in     NOR          sequencer, 32 cycles a frame
                 │ 11 caps, Ca, Cd               ▲ CLK AND cmp_en        raw codes A and B, VALID
  bottom-plate inverters on VREF ◀── dac_p, dac_n, inj_p, inj_n ◀──────  (kit buffers on VDDD)
  sample, preamp tail enable     ◀──────────────────────────────────────
```

## Results

All figures come from one CI run of `signoff run signoff/phacal.toml` on a clean clone of
commit c00c9e6 (2026-12-21), on the schematics with junction areas and estimated wire loads.
Nothing is drawn or extracted yet. The verdict of that run was SIGNOFF OPEN: every row below
that has a figure was met, and the rows without one wait for parts that are not built yet
(signoff/pending).

| Row | Limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|
| Converter error, six DC inputs, both conversions, nominal weights | at most 2 LSB | 0.203 | 0.356 | 0.316 |
| Analog supply plus reference power, 250 kS/s, double conversion | at most 15 uW | 10.49 | | |
| Comparator offset sigma, 30 mismatch samples | at most 5 mV | 2.44 | 2.32 | 3.32 |
| Comparator input noise (.noise estimate) | at most 0.4 mV rms | 0.259 | 0.215 | 0.298 |
| Comparator decision time, 1 mV | at most 15 ns | 1.13 | 4.56 | 0.88 |
| Sampled-value SFDR, 0 dBFS near Nyquist | at least 66 dBc | 110.8 | 103.8 | 99.9 |
| S - a with the comparator on the top plates (own row) | at least 1.10 V | 1.129 | 1.131 | 1.127 |
| Largest gate-source, gate-drain, drain-source voltage in the switches (own rows) | at most 1.98 V | 1.854 | 1.948 | 1.959 |
| Comparator energy a decision (stretch) | at most 300 fJ | 1115 (missed) | | |
| Calibrated SNDR, model, worst of 20 seeds | at least 56 dB | | not built | |
| Model against transistors | within 1 LSB | not built | | |
| Controller bench, reset test, flow slack and routing | | not built | | |

## Use

The converter at the typical corner, with the controller in ngspice's d_cosim, printing the
decoded value of each input (both conversions, nominal weights):

    make converter

The unit tests, which CI runs through `.ci/run` along with the whole sign-off run:

    make test

`make signoff` builds everything and runs `signoff run signoff/phacal.toml`. Other corners
take `CORNER=ss_1v62_m40C` or `CORNER=ff_1v98_85C`.

## Tools

The project needs the `signoff` command, which judges every bench and row against the
specification's limits in signoff/phacal.limits.toml (a locked copy). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints.

It also needs ngspice 45 with d_cosim, Verilator (through ngspice's vlnggen), xschem, Tcl 8.6,
Python 3 with numpy and pytest, and the sky130A PDK under PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bootstrap_switch, dac, preamp, strongarm, sr_latch |
| spice/ | comparator and sar_adc, the levels above the leaf cells |
| rtl/ | Controller (sequencer, top) and the d_cosim wrapper |
| benches/ | ngspice decks, their post scripts and the spectrum module |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| tests/ | Unit tests, own cases and planted faults |
| doc/ | Design notes and the design review table |
