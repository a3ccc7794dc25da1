# Sampler

Each side samples its input on the DAC's top plate through one `bootstrap_switch` cell, a bootstrapped NMOS switch that holds its gate at about VIN + 0.9 VDDA while tracking, so that its on-resistance hardly depends on the input. The sample clock `smp` is 1.8 V logic from a kit buffer on the digital supply and is high while tracking: cycles 0 to 2 of the 32-cycle frame (375 ns), then 29 cycles of hold.

| Port | Direction | Function |
|---|---|---|
| vin | in | Input, 0 to 1.2 V, through 1 kOhm in every bench |
| vout | out | DAC top plate |
| smp | in | High to track |
| vdda, vssa | supply | Analog supply and ground |

## Circuit

The boost capacitor Cb (cp on top, cn below) is charged to VDDA during hold. While tracking, cn is lifted to vin and cp is connected to the switch gate g, so g sits near vin plus the stored voltage.

| Device | Size (um) | Role |
|---|---|---|
| Msw | nfet 8 / 0.15 | Main switch, gate g, bulk vssa |
| Min | nfet 2 / 0.15 | Lifts cn to vin while tracking |
| Mcn | nfet 10 / 0.15 | Grounds cn in hold |
| Mchg | pfet 1 / 0.15, well on cp | Recharges Cb to VDDA in hold |
| Mtop | pfet 1 / 0.15, well on cp | Connects cp to g while tracking |
| Mkick, Mzp | nfet 0.5 / 0.15, pfet 0.5 / 0.15 | Inverter from smp onto z, the gate of Mtop, with its low side on cn |
| Mcas | nfet 10 / 0.15, gate vdda | Cascode that keeps the boosted g off Moff |
| Moff | nfet 1 / 0.15 | Discharges g in hold |
| Mp_inv, Mn_inv and Mp_dly, Mn_dly | 1 and 0.5 / 0.15 | smp_n and smp_d |
| Mp_hold, Mn_hold | 0.42 / 0.5 each | Slow inverter that makes hold, the gate of Mcn |
| Cb | MIM 15 um square, 459 fF | Boost capacitor, over 15 times the g node's load |
| Chold | MIM 7 um square | Slows both edges of hold to a few ns |
| Cinv, Cdly, Cz | MIM 2 um square each | Damp the Miller kick of the clock edges on smp_n, smp_d and z |

The order of events is what keeps every device inside its voltage rating.

- Track start: smp rises and z falls to cn through Mkick, which turns Mtop on. g charges from cp over about 1 ns while hold is still high, so Mcn keeps cn within a few tens of mV of ground. Only then does hold fall and Min lift cn, and with it cp and g, to vin. Because z is pulled to cn and never below it, Mtop's gate-source voltage is the stored VDDA at most.
- Hold start: smp falls, Mkick releases z and Mzp raises it to VDDA, and one inverter later Moff starts discharging g through Mcas. Mcas is ten times wider than Moff, so its source x stays near VDDA minus a threshold while g falls, and its drain-source voltage stays within VDDA. hold rises a few ns later, so cn is grounded only after the switch has opened, and Mchg then recharges Cb during the 29 hold cycles.

An earlier version gated Mcn from a fast inverter. At track start, cp dropped as g charged from it and pulled cn about 0.4 V below ground through Cb, putting 2.18 V across Mkick at typical. At hold start, Mcn grounded cn while g was still high, so Min pulled the input node down by 0.2 V before the switch had opened. The slow hold stage with Chold fixes both.

Msw's gate-source voltage while tracking is 1.79 to 1.83 V over the whole input swing at ff_1v98_85C.

## Sampler bench

The sampler bench (benches/sampler.sp) drives both switches with a coherent 0 dBFS sine, 0.6 V +/- 0.6 V on each side in antiphase (+/-1.2 V differential), at 31 cycles in 64 samples of 250 kS/s (121.1 kHz), through 1 kOhm per side. smp comes from a pulse with 1 ns edges through 1 kOhm into a kit sky130_fd_sc_hd__buf_4. Each switch drives its DAC with all bottom plates at VREF, as while tracking, and the real comparator with its tail off loads the two top plates. The run is 65 frames; the first charges the boost capacitors and is dropped.

The post, `python3 benches/sampler_post.py`, reads the node voltages that the deck writes to sampler_nodes.txt in the run folder. It finds each falling edge of smp, takes the differential top-plate voltage 100 ns later, and computes SFDR and SNDR with the spectrum module at bin 31. It then takes the terminals of every MOS from the bootstrap_switch netlist and their nodes from the deck, and prints the largest gate-source, gate-drain and drain-source voltage over every device of both switches and the whole run, and apart from them the largest gate-bulk voltage. It exits non-zero with a message on a missing or garbled file, a missing node or a wrong number of sampling edges (tests/test_sampler_post.py). One corner takes about 35 s of CPU.

## Results

Each row is `signoff sim signoff/phacal.toml sampler --corner CORNER`, on the schematic.

| Corner | sfdr_dbc | sndr_db | vgs_max_v | vgd_max_v | vds_max_v | vgb_max_v |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 94.22 | 93.69 | 1.832 | 1.832 | 1.832 | 2.857 |
| ss_1v62_m40C | 105.57 | 101.65 | 1.836 | 1.836 | 1.904 | 2.704 |
| ff_1v98_85C | 92.36 | 91.31 | 2.011 | 2.011 | 2.011 | 3.000 |

The specification's 66 dBc holds at every corner with over 26 dB to spare. Three mismatch samples at tt_1v80_27C (`--samples 3`) gave 95.5 to 104.0 dBc.

## Voltage rating (finding R10)

Gate-bulk reaches VIN + VDDA only on Msw and Min, whose channels are inverted while their gates are boosted, and it is printed apart as vgb_max_v (3.000 V at ff_1v98_85C).

Gate-source, gate-drain and drain-source stay within 1.84 V at typical and 1.91 V at the slow corner. At ff_1v98_85C the supply itself is 1.98 V, so every inverter and every device that holds off the full supply sits at the limit, and the printed 2.011 V is the Miller overshoot of the clock edges, lasting well under a nanosecond. It appears on the clock inverters (Mn_dly, Mp_hold, Mn_hold) and, at 2.002 to 2.004 V, on Mcn, Mtop and Mkick. The kit buffer's own output in the same run swings from -0.006 to 1.998 V. The three small MIM capacitors on smp_n, smp_d and z brought the figure down from 2.05 V. The 1.98 V rule is therefore exceeded by 31 mV at ff_1v98_85C, on clock edges only.
