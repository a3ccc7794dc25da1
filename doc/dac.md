# DAC

Each side of the converter has one `dac` cell: 11 switched sub-radix-2 capacitors C1 to C11, the injection capacitor Ca and a dummy Cd, all sharing the top plate `top`, which is also the comparator input and is sampled by the bootstrapped switch. Every bottom plate except Cd's has its own inverter on VREF, so a capacitor sits at VREF while its logic input is low and falls to ground when the input goes high. Switching is monotonic: after decision k the controller raises dk on the side that was higher, and restores every input low at the end of conversion A.

| Port | Direction | Level | Function |
|---|---|---|---|
| top | inout | 0 to 1.2 V | Shared top plate, comparator input |
| d1 to d11 | in | 0 / 1.8 V from kit buffers | High puts capacitor k's bottom plate at ground |
| inj | in | 0 / 1.8 V from a kit buffer | High puts Ca's bottom plate at ground |
| vref | inout | 1.2 V | Supply of the bottom-plate drivers |
| vss | inout | 0 V | Ground of the drivers, Cd and the wire estimate |

## Capacitor array

The main unit is a 2 um x 2 um cap_mim_m3_1. The kit model grows each side by 0.15 um and gives 2 fF/um2, so a unit is 2 x 2.15 x 2.15 = 9.245 fF, and the mismatch is sigma(dC/C) = 0.0047/sqrt(area), with the grown area (SKY130 capacitor models, MIM capacitor and its mismatch term). Every unit is its own instance, never a copy made with m, so every unit draws its own mismatch. In the schematic the units of a step are one xschem instance array (C1[227:0] for step 1, Ca[11:0] for the injection capacitor), which netlists as one instance a unit (XC1[227] to XC1[0]). Steps 1 to 9 are whole units. Steps 10 and 11 are single smaller capacitors, so that the bottom of the array is not binary and the smallest step sits near 0.6 LSB.

The weights below are nominal, with 60 fF on the top plate besides the array (the cell's own 20 fF wire estimate plus 40 fF of comparator input and switch junctions, which the dac_range run at typical gives from both its a and S steps). LSB is 2.4 V/1024 = 2.344 mV. Rk is the redundancy at decision k, Rk = sum over j > k of sj, plus s11, minus sk, with sk raised by 3 sigma and every other step lowered by 3 sigma.

| Step | Units | Capacitor | C (fF) | Weight (LSB) | Radix to next | R at 3 sigma (LSB) |
|---|---|---|---|---|---|---|
| 1 | 228 | 2 um units | 2107.9 | 219.34 | 1.795 | 54.80 |
| 2 | 127 | 2 um units | 1174.1 | 122.18 | 1.814 | 29.89 |
| 3 | 70 | 2 um units | 647.2 | 67.34 | 1.795 | 17.45 |
| 4 | 39 | 2 um units | 360.6 | 37.52 | 1.773 | 9.81 |
| 5 | 22 | 2 um units | 203.4 | 21.17 | 1.833 | 5.04 |
| 6 | 12 | 2 um units | 110.9 | 11.54 | 1.714 | 3.14 |
| 7 | 7 | 2 um units | 64.7 | 6.73 | 1.750 | 1.24 |
| 8 | 4 | 2 um units | 37.0 | 3.85 | 2.000 | 0.29 |
| 9 | 2 | 2 um units | 18.5 | 1.92 | 1.826 | 0.31 |
| 10 | 1 | one 2.1 um square | 10.1 | 1.05 | 1.752 | 0.13 |
| 11 | 1 | one 1.55 um square | 5.8 | 0.60 | | |
| Ca | 12 | 2 um units | 110.9 | a = 11.54 | | |
| Cd | 1 | 2 um unit, bottom at vss | 9.2 | | | |

The decoding weight of decision 12 is w12 = w11/2 = 0.30 LSB. A side holds 524 units plus the two small capacitors. The radix stays between 1.71 and 1.83 except between steps 8 and 9, which are 4 and 2 units; that pair still keeps 0.29 LSB at 3 sigma because steps 10 and 11 are sub-binary (1.05 and 0.60 LSB against a binary 0.96 and 0.48). The margins at the bottom are small in LSB but far above the 3 sigma spread of those small capacitors (0.005 LSB for step 11).

The working above comes from the netlist itself:

    make dac-check

which runs `tclsh benches/dac_check.tcl build/netlist/dac.spice --weights build/dac_weights.txt`. The script reads W and L of every cap_mim_m3_1 instance, groups them by the logic input that drives their bottom plate, takes the area, side growth and mismatch terms from the kit's model files, prints the table, the figures r1_lsb to r10_lsb, w1 to w12, a_lsb, s_v and s_minus_a_v, and exits non-zero if any Rk for k up to 10 is not positive. `--cp-ff` sets the top-plate capacitance outside the cell (default 40 fF), which scales every weight alike and leaves their ratios unchanged. The weights file has one `name value` pair a line, in LSB:

    w1 219.342...
    ...
    w12 0.296...
    a 11.544...

## Drivers

The pull-downs are nfet_01v8 with 1.8 V of gate drive. The pull-ups are pfet_01v8_lvt at their minimum length of 0.35 um, because the driver supply is VREF and the gate sees only 1.2 V. A high logic level (1.8 V) is above the pull-up's source, which keeps it firmly off.

| Driver | Pull-up W (um) | Pull-down W (um) |
|---|---|---|
| Step 1 | 8 | 2 |
| Step 2 | 5 | 1 |
| Step 3 | 3 | 0.6 |
| Step 4 | 1.5 | 0.42 |
| Step 5 | 1 | 0.42 |
| Step 6 | 0.5 | 0.42 |
| Steps 7 to 11 | 0.42 | 0.42 |
| Ca | 1 | 0.42 |

The pull-ups matter most when step 1 falls. The top plate drops by about half a volt, and every bottom plate still held at VREF is pulled down with it through its capacitor, until its pull-up restores it. As those plates recover they lift the top plate again, so the top plate undershoots its final value and settles from below. The pull-ups of steps 2 to 6 are therefore sized at about 25 units a um, like step 1's.

## Settling

The dac_range bench times the settling of the top plate after step 1 switches alone and after the restore of every step at once, from the logic edge at the kit buffer's input. The settled value is the top plate 490 ns after the edge, and the settling time is the last exit from a band of 0.25 LSB around it, in either direction. Each band edge is measured as its last crossing, and the later of the two counts. A band edge that is never crossed leaves its measure failed, so both are preset and the deck stops if neither was crossed. The project row dac_settling holds the larger of the two times to 31.25 ns at every corner, half of the 62.5 ns low phase, which leaves the other half to the preamplifier.

## Range

With top-plate sampling the range of a side is S = VREF x sum(Ck)/(Ctot + Cp), where Ctot holds the 11 steps, Cd and Ca and Cp is everything else on the top plate. The injection takes a = VREF x Ca/(Ctot + Cp) of it, and S - a must stay at or above 1.10 V so that a -1 dBFS input never clips. The MIM corner moves the array while the comparator input and junctions stay, so the cap-low corner (ff_1v98_85C) is the one to watch (finding R2).

The dac_range bench samples 1.2 V on both sides through the bootstrapped switches, with the real comparator (spice/comparator.spice) on the top plates and its tail on, then switches Ca, step 1, and steps 2 to 11 in turn through kit buffers, first on the p side and then on the n side. The top-plate steps give a and S directly, with the real drivers and the real, voltage-dependent comparator input. S - a is printed for the worse side.

| Corner | s_v (V) | a_v (mV) | a (LSB) | s_minus_a_v (V) | Step 1 settling (ns) | Restore settling (ns) |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.1555 | 27.04 | 11.54 | 1.1285 | 8.71 | 1.53 |
| ss_1v62_m40C | 1.1575 | 27.09 | 11.56 | 1.1304 | 12.05 | 1.63 |
| ff_1v98_85C | 1.1540 | 26.84 | 11.45 | 1.1272 | 6.40 | 12.98 |

The table is the CI run on a clean clone of commit 4dac336, on the schematic DACs and switches with the extracted comparator (`signoff sim signoff/phacal.toml dac_range --corner CORNER` gives the same figures). Step 1 settles from below at every corner, so its time is the last upward crossing of the band's lower edge. The restore at the fast corner is the slowest settling, and it is still well inside 31.25 ns. The six crossings of `make crossings` (design notes, section Crossings, commit 655efa8) give 7.6 to 10.6 ns. With five mismatch samples at ff_1v98_85C (`--samples 5`, commit 59f469b, the same DAC with an earlier comparator), s_minus_a_v spans 1.1268 to 1.1275 V, so the margin over 1.10 V is 27 mV at the cap-low corner. The top plate after step 1 alone varies by 0.04 mV rms between those samples. If the 228 units of step 1 shared one mismatch draw, as copies made with m would, step 1 alone would vary by about 0.65 mV rms, so the units of the arrays draw their own.

## Findings R2 and R4

Finding R2 asked for S - a at the cap-low corner with the real comparator input. The measured worst is 1.1267 V (ff_1v98_85C, mismatch included, commit 59f469b), and Cp + Cd comes to about 1.5% of the switched capacitance, well inside the 3.9% that the rule allows. The comparator input and switch junctions together come to about 40 fF at typical, less than half of the 100 fF first assumed.

Finding R4 replaced the redundancy rule by Rk above, positive for k = 1 to 10 at 3 sigma and zero at k = 11 by construction. The smallest margin is R10 = 0.13 LSB. A binary bottom (tests/cases/dac_binary_bottom.spice, 8, 4, 2 and 1 units) makes R8 to R10 negative at 3 sigma, and `tclsh tests/dac_check.test` checks that the script fails on it.

## Failures met on the way

**Settling figure blind to the undershoot (finding F3).** The first dac_range deck took the last downward crossing of the band's upper edge after step 1 and printed 1.14 ns at ss_1v62_m40C. The top plate crosses that edge once on its way down, undershoots, and then settles from below, which that measure never saw. With the last exit in either direction and the drivers as they were (pull-ups of 4, 2, 1 and 0.42 um on steps 2 to 6), `signoff sim signoff/phacal.toml dac_range --corner ss_1v62_m40C` gave 21.27 ns for step 1 and 14.10 ns at tt_1v80_27C (schematic, the new deck on commit 4f1ecfd). Widening the pull-ups of steps 4 and 5 alone gave 14.94 ns at ss_1v62_m40C, and of steps 2 to 6 gave 11.95 ns. A 3 um pull-down on step 1 would have saved another 0.9 ns and was not taken.
