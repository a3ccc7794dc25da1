# Sampler

Each side samples its input on the DAC's top plate through one `bootstrap_switch` cell, a bootstrapped NMOS switch that holds its gate at about VIN + 0.9 VDDA while tracking, so that its on-resistance hardly depends on the input. The sample clock `smp` is 1.8 V logic from a kit buffer on the digital supply and is high while tracking, which is cycles 0 to 2 of the 32-cycle frame (375 ns). The other 29 cycles are hold.

| Port | Direction | Function |
|---|---|---|
| vin | in | Input, 0 to 1.2 V, through 1 kOhm in every bench |
| vout | out | DAC top plate |
| smp | in | High to track |
| vdda, vssa | supply | Analog supply and ground |

## Circuit

The boost capacitor Cb (cp on top, cn below) is charged to the inset rail vddi during hold. While tracking, cn is lifted to vin and cp is connected to the switch gate g, so g sits near vin plus the stored voltage.

The clock logic and the charger of Cb run from two inset rails of the cell's own. One divider of high-resistance poly, Rtop, Rmid and Rbot, runs from vdda to vssa and sets vddi at 96% of vdda and vssi at 4% of it. All three resistors are the same device, so the ratio holds over process, resistor corner and temperature, and the insets grow with the supply, which is where they are needed. Every clock inverter pulls up to vddi, the first two pull down to vssi, Mchg charges Cb to vddi and Mcas has its gate on vddi. A clock edge can then overshoot its rail by a few tens of mV without any device seeing the whole supply plus the overshoot (section Voltage rating). Cdi and Csi hold the rails through the clock edges and the charging of Chold and Cb.

The divider is 13.2 MOhm and draws 0.14 uA per switch at tt_1v80_27C, about 0.5 uW for both switches, and its ratio gives insets of 72 mV there. Its Thevenin resistance at vddi is about 530 kOhm, so the average clock current widens both insets. In the sampler bench at tt_1v80_27C (`signoff sim signoff/phacal.toml sampler --corner tt_1v80_27C`, commit 6083b1f), vddi sits 111 mV below vdda on average and never less than 73 mV. vssi sits 76 mV above vssa on average and never less than 69 mV, because the falling edge of smp kicks it down briefly.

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
| Mp_inv, Mn_inv, Mp_dly, Mn_dly and Mp_off, Mn_off | 1 and 0.5 / 0.15 | smp_n, smp_d and smp_e, with Mn_inv and Mn_dly on vssi |
| Mp_hold, Mn_hold | 0.42 / 0.5 each | Slow inverter that makes hold, the gate of Mcn |
| Cb | MIM 15 um square, 459 fF | Boost capacitor, over 15 times the g node's load |
| Chold | MIM 7 um square | Slows both edges of hold to a few ns |
| Cinv, Cdly, Cz | MIM 2 um square each | Damp the Miller kick of the clock edges on smp_n, smp_d and z |
| Rtop, Rmid, Rbot | high-resistance poly 0.35 wide, 480, 11040 and 480 long | Divider that sets vddi and vssi at 4% of vdda from either rail |
| Cdi | MIM 20 um square, about 0.83 pF | Holds vddi |
| Csi | MIM 8 um square | Holds vssi while Mn_inv discharges smp_n |

The order of events is what keeps every device inside its voltage rating.

At the start of tracking, smp rises, two inverters later smp_d rises, and z falls to cn through Mkick, which turns Mtop on. g charges from cp over about 1 ns while hold is still high, so Mcn keeps cn within a few tens of mV of ground. Only then does hold fall and Min lift cn, and with it cp and g, to vin. Because z is pulled to cn and never below it, the gate-source voltage of Mtop is at most the stored vddi.

At the start of hold, smp falls and two inverters later smp_d falls. From smp_d, Mzp raises z to vddi while Mp_off raises smp_e, so z and the gate of Moff switch together, and Moff starts discharging g through Mcas. Mcas is ten times wider than Moff, so its source x stays near vddi minus a threshold while g falls, and its drain-source voltage stays within the rating. hold rises a few ns later, so cn is grounded only after the switch has opened, and Mchg then recharges Cb during the 29 hold cycles.

The gate-source voltage of Msw while tracking (g minus vin in the sampler bench, 100 to 370 ns into the frame) was measured over the whole input swing on commit 59f469b, with the divider at half its present length.

| Corner | Msw gate-source while tracking (V), commit 59f469b |
|---|---|
| ff_1v98_85C | 1.70 to 1.74 |
| tt_1v80_27C | 1.58 to 1.60 |
| ss_1v62_m40C | 1.43 to 1.45 |

## Sampler bench

The sampler bench (benches/sampler.sp) drives both switches with a coherent 0 dBFS sine, 0.6 V +/- 0.6 V on each side in antiphase (+/-1.2 V differential), at 31 cycles in 64 samples of 250 kS/s (121.1 kHz), through 1 kOhm per side. smp comes from a pulse with 1 ns edges through 1 kOhm into a kit sky130_fd_sc_hd__buf_4. Each switch drives its DAC with all bottom plates at VREF, as while tracking, and the real comparator with its tail off loads the two top plates. The run is 65 frames, and the first, which charges the boost capacitors, is dropped.

The post, `python3 benches/sampler_post.py`, reads the node voltages that the deck writes to sampler_nodes.txt in the run folder. It finds each falling edge of smp, takes the differential top-plate voltage 100 ns later, and computes SFDR and SNDR with the spectrum module at bin 31. It then takes the terminals of every MOS from the bootstrap_switch netlist and their nodes from the deck, and prints the largest gate-source, gate-drain and drain-source voltage over every device of both switches and the whole run, and apart from them the largest gate-bulk voltage. It exits non-zero with a message on a missing or garbled file, a missing node or a wrong number of sampling edges (tests/test_sampler_post.py).

The deck must therefore save every internal node that a MOS terminal of the cell sits on, and the schematic names each of them (g, cp, cn, z, x, smp_n, smp_d, smp_e, hold, vddi and vssi of both switches). The maxima are printed with four decimals, so that a figure just above 1.98 V can never round down to it. The switch rows run the bench twice more at every corner, at -40 and 85 C. In the CI run of commit 4dac336 each run of the bench took 28 to 37 s.

## Results

The latest full run is the CI run on a clean clone of commit 4dac336 (`signoff run signoff/phacal.toml`), on the schematic switches and DACs with the extracted comparator. The voltage column is the largest of vgs_max_v, vgd_max_v and vds_max_v, the worse of the runs at -40 and 85 C.

| Corner | sfdr_dbc | Largest switch voltage (V) |
|---|---|---|
| tt_1v80_27C | 106.0 | 1.8822 |
| ss_1v62_m40C | 101.5 | 1.9384 |
| ff_1v98_85C | 99.4 | 1.9375 |

The specification's 66 dBc holds at every corner with over 33 dB to spare.

The last run that recorded every figure of the bench is `signoff sim signoff/phacal.toml sampler --corner CORNER` on commit 85bdfa3 of branch sampler, schematic. It had the divider at half its present length (240, 5520 and 240 um) and the comparator before its redesign for energy. Each voltage column gives the worse of -40 and 85 C.

| Corner | sfdr_dbc | sndr_db | vgs_max_v | vgd_max_v | vds_max_v | vgb_max_v |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 99.99 | 98.55 | 1.7894 (-40 C) | 1.7892 (-40 C) | 1.8840 (-40 C) | 2.7819 (-40 C) |
| ss_1v62_m40C | 104.81 | 101.74 | 1.8329 (-40 C) | 1.8329 (-40 C) | 1.9181 (-40 C) | 2.6337 (-40 C) |
| ff_1v98_85C | 99.08 | 96.81 | 1.9352 (-40 C) | 1.9363 (-40 C) | 1.9352 (-40 C) | 2.9231 (-40 C) |

In the same runs the sampled SFDR at -40 and 85 C stayed between 90.7 and 106.5 dBc. The lower boost slows the start of tracking a little. The top plate was at most 5.6 mV from its input 20 ns after the sample clock rose (ss_1v62_m40C, 2.4 mV at tt_1v80_27C), and within 0.7 mV of it 50 ns after at every corner, well inside the 375 ns track time.

The divider was made twice as long in commit 6083b1f. The table compares the largest pairs before and after, with the crossings of `make crossings` on the present design (design notes, section Crossings).

| Figure | Corner | 85bdfa3, half-length divider | 6083b1f, present divider | d82c95f, present design |
|---|---|---|---|---|
| Largest gate-drain, on Moff at 85bdfa3 (V) | ff_1v98_85C, -40 C | 1.9363 | 1.9375 | |
| Largest drain-source, on Mcas (V) | ss_1v62_m40C | 1.9181 | 1.9219 | |
| Largest gate-drain, on Moff at 85bdfa3 (V) | ss_1v98_m40C_low, -40 C | 1.9439 | 1.9456 | 1.9461 |
| Largest drain-source, on Mcas at 85bdfa3 (V) | fs_1v98_85C, -40 C | 1.9447 | 1.9462 | 1.9462 |
| sfdr_dbc | ss_1v62_m40C | 104.81 | 101.4 | |

The 6083b1f column is `signoff sim signoff/phacal.toml sampler` and `signoff sim benches/crossings.toml sampler --corner ss_1v98_m40C_low,fs_1v98_85C`. The 85bdfa3 crossings are `make crossings` on that commit. The d82c95f column is `make crossings`, with the redesigned comparator from its extracted layout.

## Voltage rating (finding R10)

Gate-source, gate-drain and drain-source must stay within 1.98 V, which at ff_1v98_85C is the supply itself. Gate-bulk reaches VIN + VDDA only on Msw and Min, whose channels are inverted while their gates are boosted, so it is printed apart as vgb_max_v and not held to the rule.

A node that swings from rail to rail overshoots that rail at each edge, through the gate-drain capacitance of the stage that drives it. Any device with such a node on one terminal and the opposite rail on another then sees more than 1.98 V, however briefly. Damping capacitors cannot close this gap, because the kit buffer that drives smp overshoots by itself. The inset rails remove the cause rather than the overshoot. The overshoots are still there (smp_n reached 46 mV above vddi at ff_1v98_85C and -40 C on commit 85bdfa3), but no clock node reaches vdda any more, and smp itself only meets devices whose sources sit on vddi or vssi.

The largest pairs left are the overshoots of the clock nodes above vddi, against vssa or against a node that sits low. They are worst with low capacitors and in the cold, as gate-drain on Moff (smp_e against x) shows at ff_1v98_85C and ss_1v98_m40C_low. At lower supplies the largest is drain-source on Mcas, because with its gate on vddi its source x sits a threshold below vddi while g is boosted. That figure depends on vin and the threshold rather than on the supply. The figures are in the tables of section Results.

The insets must scale with vdda, because the overshoot that they absorb comes on top of the full supply. An inset made from a current through a resistor tracks neither. The divider holds 4% of vdda at every corner, 79 mV at 1.98 V, and the clock load widens it on average.

The peaks are kicks a few tens of ps wide, and their height depends on the simulator's step, so the figures at the bench's step are not upper bounds. The clock nodes repeat exactly from frame to frame, yet at the bench's own step (0.5 ns, at most 20 ns) the largest smp_n of each frame spread from 1.937 to 1.959 V at ss_1v98_m40C_low while Mn_dly still pulled down to vssa. Copies of the deck with a smaller largest step were run outside the repository over the first two to four frames and judged by the post's own functions. They gave one smp_n peak in every frame, which rose as the step shrank and had not settled at 0.01 ns.

| Largest step at ss_1v98_m40C_low | Mn_dly on vssa (V) | Mn_dly on vssi (V) |
|---|---|---|
| Bench's own, 0.5 ns, at most 20 ns | 1.9590 (commit 59f469b) | 1.9429 (commit 85bdfa3) |
| 0.1 ns | 1.9370 | |
| 0.05 ns | 1.9447 | |
| 0.02 ns | 1.9517 | |
| 0.01 ns | 1.9618 (Mn_dly) | 1.9496 (Mn_inv, smp against vssi) |

At this corner the bench read about 7 mV below the 0.01 ns run.

The inset rails cost the divider, about 1 pF of MIM (Cdi and Csi), about 12000 um of 0.35 um poly in each switch and a boost lower by the inset. The divider was made twice as long in commit 6083b1f because the two switches' dividers drew about 0.66 uA between them all the time, a tenth of the converter's supply power once the comparator's bias was cut. The ratio, and so the 4% insets, stay as they were, and only the clock load widens the insets a little more on average. The lower average boost costs some SFDR at the slow corner (section Results). One divider shared by both switches would save the same current without the longer resistors. That is the choice to weigh once the switch is drawn, since the resistors then set its area.

## Failures met on the way

**Clock edges above the rating (finding R10).** The first switch (commit 78a8d46) ran every clock stage on vdda and vssa. The sampler bench at ff_1v98_85C gave 2.011 V on the clock inverters (Mn_dly, Mp_hold, Mn_hold) and 2.002 to 2.004 V on Mcn, Mtop and Mkick, and 13 of the 15 devices were above 1.98 V. The kit buffer that drives smp swung from -0.006 to 1.998 V by itself, so every device with its gate on smp and its source on a rail saw at least 1.998 V. The clock stages now run on the inset rails.

**Mcn gated from a fast inverter.** Before commit 78a8d46, Mcn was gated from a fast inverter. At the start of tracking, cp dropped as g charged from it and pulled cn about 0.4 V below ground through Cb, putting 2.18 V across Mkick at typical. At the start of hold, Mcn grounded cn while g was still high, so Min pulled the input node down by 0.2 V before the switch had opened. The slow hold stage with Chold fixes both.

**Inset rails that tracked neither supply nor resistor (finding F2).** The first inset rails (commit c00c9e6) came from a bleed current through ten long NMOS in series between Rtop and Rbot (150 um each). The current falls at the slow corner while the resistors fall at their low corner, so the insets ran from 23 to 92 mV, and the smallest came at high supply, where they are needed most. `signoff sim benches/crossings.toml sampler --corner ss_1v98_m40C_low` on commit 4f1ecfd (schematic) gave 1.985 V gate-source and 1.983 V gate-drain on the clock stages. The divider of Rtop, Rmid and Rbot replaced the bleed, and the same run on commit 59f469b gave 1.9590 V and 1.9578 V. Against the bleed, the divider lowers the gate drive of Msw by a further 20 to 30 mV. It also drew a little less, since `signoff sim signoff/phacal.toml converter --corner tt_1v80_27C` on commit 85bdfa3 (schematic) gave 10.47 uW for VDDA and VREF together, against 10.49 uW with the bleed in the CI run of commit c00c9e6, with the same 0.203 LSB largest error.

**Divider too shallow at 1/30.** A first divider of 200, 5600 and 200 um, tried before commit ecdea42, set insets of 3.3% (66 mV at 1.98 V) and gave 1.971 V on Mn_dly at ss_1v98_m40C_low, because at low capacitors and -40 C smp_n overshoots vddi by about 57 mV. The divider now sets 4%. A 3 um Cinv instead brought gate-source to 1.944 V, but it slowed smp_n and raised the drain-source voltage of Mcas to 1.974 V there and to 1.969 V at ss_1v62_m40C, so Cinv stays at 2 um.

**Overshoot of smp_n against vssa.** With insets of 4%, the largest pair at ss_1v98_m40C_low was still the kick of smp_n above vddi, against vssa on Mn_dly and against the low smp_d on Mp_dly. `make crossings` on commit 59f469b gave 1.9590 V and 1.9578 V at the bench's step, and 1.9618 V with a step of at most 0.01 ns. Mn_dly now pulls down to vssi, so smp_d also sits on vssi when low and both devices gain the inset. The low level of smp_d, about 80 mV, keeps the NMOS gates that it drives well off. The same runs on commit 85bdfa3 gave 1.9429 V gate-source and 1.9439 V gate-drain at the bench's step and 1.9496 V at 0.01 ns.
