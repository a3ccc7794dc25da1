# Sampler

Each side samples its input on the DAC's top plate through one `bootstrap_switch` cell, a bootstrapped NMOS switch that holds its gate at about VIN + 0.9 VDDA while tracking, so that its on-resistance hardly depends on the input. The sample clock `smp` is 1.8 V logic from a kit buffer on the digital supply and is high while tracking: cycles 0 to 2 of the 32-cycle frame (375 ns), then 29 cycles of hold.

| Port | Direction | Function |
|---|---|---|
| vin | in | Input, 0 to 1.2 V, through 1 kOhm in every bench |
| vout | out | DAC top plate |
| smp | in | High to track |
| vdda, vssa | supply | Analog supply and ground |

## Circuit

The boost capacitor Cb (cp on top, cn below) is charged to the inset rail vddi during hold. While tracking, cn is lifted to vin and cp is connected to the switch gate g, so g sits near vin plus the stored voltage.

The clock logic and the charger of Cb run from two inset rails of the cell's own. A bleed current flows from vdda through Rtop, a stack of ten long NMOS (Mbleed1 to Mbleed10) and Rbot to vssa. It holds vddi 40 to 65 mV below vdda and vssi 40 to 50 mV above vssa. Every clock inverter pulls up to vddi, the first one pulls down to vssi, Mchg charges Cb to vddi and Mcas has its gate on vddi. A clock edge can then overshoot its rail by a few tens of mV without any device seeing the whole supply plus the overshoot (see Voltage rating below). Cdi and Csi hold the rails through the clock edges and the charging of Chold and Cb. At tt_1v80_27C, vddi sits 46 mV below vdda, vssi 46 mV above vssa, and the bleed draws 0.31 uA per switch, from an operating point of one cell with smp low.

| Device | Size (um) | Role |
|---|---|---|
| Msw | nfet 8 / 0.15 | Main switch, gate g, bulk vssa |
| Min | nfet 2 / 0.15 | Lifts cn to vin while tracking |
| Mcn | nfet 10 / 0.15 | Grounds cn in hold |
| Mchg | pfet 1 / 0.15, well on cp | Recharges Cb to vddi in hold |
| Mtop | pfet 1 / 0.15, well on cp | Connects cp to g while tracking |
| Mkick, Mzp | nfet 0.5 / 0.15, pfet 0.5 / 0.15 | Inverter from smp_d onto z, the gate of Mtop, with its low side on cn |
| Mcas | nfet 10 / 0.15, gate vddi | Cascode that keeps the boosted g off Moff |
| Moff | nfet 1 / 0.15, gate smp_e | Discharges g in hold |
| Mp_inv, Mn_inv, Mp_dly, Mn_dly and Mp_off, Mn_off | 1 and 0.5 / 0.15 | smp_n, smp_d and smp_e |
| Mp_hold, Mn_hold | 0.42 / 0.5 each | Slow inverter that makes hold, the gate of Mcn |
| Cb | MIM 15 um square, 459 fF | Boost capacitor, over 15 times the g node's load |
| Chold | MIM 7 um square | Slows both edges of hold to a few ns |
| Cinv, Cdly, Cz | MIM 2 um square each | Damp the Miller kick of the clock edges on smp_n, smp_d and z |
| Rtop, Rbot | high-resistance poly 0.35 / 150 each, about 150 kOhm | Set the insets of vddi and vssi |
| Mbleed1 to Mbleed10 | nfet 0.42 / 16 each, gates on vddi | Bleed, 0.31 uA at typical |
| Cdi | MIM 20 um square, about 0.83 pF | Holds vddi |
| Csi | MIM 8 um square | Holds vssi while Mn_inv discharges smp_n |

The order of events is what keeps every device inside its voltage rating.

- Track start: smp rises, two inverters later smp_d rises, and z falls to cn through Mkick, which turns Mtop on. g charges from cp over about 1 ns while hold is still high, so Mcn keeps cn within a few tens of mV of ground. Only then does hold fall and Min lift cn, and with it cp and g, to vin. Because z is pulled to cn and never below it, Mtop's gate-source voltage is the stored vddi at most.
- Hold start: smp falls and two inverters later smp_d falls. From smp_d, Mzp raises z to vddi while Mp_off raises smp_e, so Moff starts discharging g through Mcas. z and Moff's gate switch together, as z and smp_n did when both were driven from smp. Mcas is ten times wider than Moff, so its source x stays near vddi minus a threshold while g falls, and its drain-source voltage stays within the rating. hold rises a few ns later, so cn is grounded only after the switch has opened, and Mchg then recharges Cb during the 29 hold cycles.

An earlier version gated Mcn from a fast inverter. At track start, cp dropped as g charged from it and pulled cn about 0.4 V below ground through Cb, putting 2.18 V across Mkick at typical. At hold start, Mcn grounded cn while g was still high, so Min pulled the input node down by 0.2 V before the switch had opened. The slow hold stage with Chold fixes both.

Msw's gate-source voltage while tracking (g minus vin in the sampler bench) is 1.73 to 1.77 V over the whole input swing at ff_1v98_85C, 1.60 to 1.62 V at tt_1v80_27C and 1.46 to 1.48 V at ss_1v62_m40C.

## Sampler bench

The sampler bench (benches/sampler.sp) drives both switches with a coherent 0 dBFS sine, 0.6 V +/- 0.6 V on each side in antiphase (+/-1.2 V differential), at 31 cycles in 64 samples of 250 kS/s (121.1 kHz), through 1 kOhm per side. smp comes from a pulse with 1 ns edges through 1 kOhm into a kit sky130_fd_sc_hd__buf_4. Each switch drives its DAC with all bottom plates at VREF, as while tracking, and the real comparator with its tail off loads the two top plates. The run is 65 frames; the first charges the boost capacitors and is dropped.

The post, `python3 benches/sampler_post.py`, reads the node voltages that the deck writes to sampler_nodes.txt in the run folder. It finds each falling edge of smp, takes the differential top-plate voltage 100 ns later, and computes SFDR and SNDR with the spectrum module at bin 31. It then takes the terminals of every MOS from the bootstrap_switch netlist and their nodes from the deck, and prints the largest gate-source, gate-drain and drain-source voltage over every device of both switches and the whole run, and apart from them the largest gate-bulk voltage. It exits non-zero with a message on a missing or garbled file, a missing node or a wrong number of sampling edges (tests/test_sampler_post.py). The deck must therefore save every internal node that a MOS terminal of the cell sits on. With the inset rails these are g, cp, cn, z, x, smp_n, smp_d, smp_e, hold, vddi, vssi and bleed1 to bleed9 of both switches. One corner takes about 35 s of CPU.

## Results

Each row is `signoff sim signoff/phacal.toml sampler --corner CORNER` on the schematic, with the deck saving the nodes listed above.

| Corner | sfdr_dbc | sndr_db | vgs_max_v | vgd_max_v | vds_max_v | vgb_max_v |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 110.80 | 105.03 | 1.797 | 1.796 | 1.854 | 2.803 |
| ss_1v62_m40C | 103.81 | 101.33 | 1.832 | 1.831 | 1.948 | 2.657 |
| ff_1v98_85C | 99.86 | 96.81 | 1.959 | 1.958 | 1.952 | 2.932 |

The specification's 66 dBc holds at every corner with over 33 dB to spare. Three mismatch samples (`--samples 3`) gave 104.5 to 109.3 dBc at tt_1v80_27C, and 97.9 to 100.6 dBc at ff_1v98_85C with at most 1.968 V gate-source (Mn_dly), 1.967 V gate-drain and 1.953 V drain-source.

The lower boost slows the start of tracking a little. In the same runs the top plate is 15.1 mV from the input 20 ns after track start at ss_1v62_m40C, against 13.7 mV with Cb charged to vdda, and it is within 1 mV of the input 50 ns after track start at every corner, well inside the 375 ns track time.

## Voltage rating (finding R10)

Gate-bulk reaches VIN + VDDA only on Msw and Min, whose channels are inverted while their gates are boosted, and it is printed apart as vgb_max_v.

Gate-source, gate-drain and drain-source must stay within 1.98 V, which at ff_1v98_85C is the supply itself. A node that swings from rail to rail overshoots that rail at each edge, through the gate-drain capacitance of the stage that drives it. Any device with such a node on one terminal and the opposite rail on another then sees more than 1.98 V, however briefly. With every clock stage on vdda and vssa, the sampler bench at ff_1v98_85C gave 2.011 V on the clock inverters (Mn_dly, Mp_hold, Mn_hold) and 2.002 to 2.004 V on Mcn, Mtop and Mkick, and 13 of the 15 devices were above 1.98 V. Damping capacitors cannot close this gap. The kit buffer that drives smp swings from -0.006 to 1.998 V by itself, so every device with its gate on smp and its source on a rail saw at least 1.998 V.

The inset rails remove the cause rather than the overshoot. The overshoots are still there (smp_n reaches 42 mV above vddi at ff_1v98_85C), but no clock node reaches vdda any more, and smp itself only meets devices whose sources sit on vddi or vssi. The largest pair at ff_1v98_85C is 1.959 V on Mn_dly (smp_n to vssa), 21 mV inside the rule, and every clock device lies between 1.94 and 1.96 V. At ss_1v62_m40C the largest is drain-source on Mcas, 1.948 V, because with its gate on vddi its source x sits lower while g is boosted.

The fix costs the bleed (0.31 uA per switch, about 1.1 uW for both at tt_1v80_27C, added to the converter's analog supply power), about 1 pF of MIM, and a boost lower by the inset, which reduces Msw's gate drive by about 50 mV.
