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

RESULTS_TABLE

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
