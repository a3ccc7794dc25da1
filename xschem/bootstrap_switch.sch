v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -800 -800 -400 -800 {lab=vdda}
N -400 -800 -400 -780 {lab=vdda}
N -400 -720 -400 -700 {lab=vddi}
N -400 -700 -400 -530 {lab=vddi}
N -400 -470 -400 -380 {lab=vssi}
N -400 -380 -400 -330 {lab=vssi}
N -400 -270 -400 400 {lab=vssa}
N -520 -630 -520 -700 {lab=vddi}
N -520 -570 -520 400 {lab=vssa}
N -300 -380 -300 -330 {lab=vssi}
N -300 -270 -300 400 {lab=vssa}
N -140 -540 -40 -540 {lab=smp}
N -40 -600 -40 -540 {lab=smp}
N -40 -540 -40 -480 {lab=smp}
N -40 -600 -20 -600 {lab=smp}
N -40 -480 -20 -480 {lab=smp}
N 20 -630 20 -700 {lab=vddi}
N 20 -570 20 -540 {lab=smp_n}
N 20 -540 20 -510 {lab=smp_n}
N 20 -450 20 -380 {lab=vssi}
N -400 -380 -300 -380 {lab=vssi}
N -300 -380 20 -380 {lab=vssi}
N 20 -540 240 -540 {lab=smp_n}
N 240 -480 240 400 {lab=vssa}
N 240 -540 480 -540 {lab=smp_n}
N 480 -600 480 -540 {lab=smp_n}
N 480 -540 480 -480 {lab=smp_n}
N 480 -600 500 -600 {lab=smp_n}
N 480 -480 500 -480 {lab=smp_n}
N 540 -630 540 -700 {lab=vddi}
N 540 -570 540 -540 {lab=smp_d}
N 540 -540 540 -510 {lab=smp_d}
N 540 -450 540 -420 {lab=vssi}
N 540 -540 760 -540 {lab=smp_d}
N 760 -480 760 400 {lab=vssa}
N 760 -540 1000 -540 {lab=smp_d}
N 1000 -600 1000 -540 {lab=smp_d}
N 1000 -540 1000 -480 {lab=smp_d}
N 1000 -600 1020 -600 {lab=smp_d}
N 1000 -480 1020 -480 {lab=smp_d}
N 1060 -630 1060 -700 {lab=vddi}
N 1060 -570 1060 -540 {lab=hold}
N 1060 -540 1060 -510 {lab=hold}
N 1060 -450 1060 400 {lab=vssa}
N 1060 -540 1280 -540 {lab=hold}
N 1280 -480 1280 400 {lab=vssa}
N 1280 -540 1340 -540 {lab=hold}
N 1460 -540 1520 -540 {lab=smp_d}
N 1520 -600 1520 -540 {lab=smp_d}
N 1520 -540 1520 -480 {lab=smp_d}
N 1520 -600 1540 -600 {lab=smp_d}
N 1520 -480 1540 -480 {lab=smp_d}
N 1580 -630 1580 -700 {lab=vddi}
N 1580 -570 1580 -540 {lab=smp_e}
N 1580 -540 1580 -510 {lab=smp_e}
N 1580 -450 1580 400 {lab=vssa}
N 1580 -540 1640 -540 {lab=smp_e}
N 1980 -540 2040 -540 {lab=smp_d}
N 2040 -600 2040 -540 {lab=smp_d}
N 2040 -540 2040 -480 {lab=smp_d}
N 2040 -600 2060 -600 {lab=smp_d}
N 2040 -480 2060 -480 {lab=smp_d}
N 2100 -630 2100 -700 {lab=vddi}
N 2100 -570 2100 -540 {lab=z}
N 2100 -540 2100 -510 {lab=z}
N 2100 -450 2100 -420 {lab=cn}
N 2100 -540 2320 -540 {lab=z}
N 2320 -480 2320 400 {lab=vssa}
N 2320 -540 2380 -540 {lab=z}
N -520 -700 -400 -700 {lab=vddi}
N -400 -700 2100 -700 {lab=vddi}
N 2680 -230 2680 -270 {lab=vddi}
N 2680 -200 2640 -200 {lab=cp}
N 2640 -200 2640 -140 {lab=cp}
N 2680 -170 2680 -140 {lab=cp}
N 2680 -110 2680 -140 {lab=cp}
N 2680 -50 2680 0 {lab=cn}
N 2680 70 2680 0 {lab=cn}
N 2680 130 2680 400 {lab=vssa}
N 2580 100 2640 100 {lab=hold}
N 2640 -140 2680 -140 {lab=cp}
N 2680 -140 2920 -140 {lab=cp}
N 2920 -140 2960 -140 {lab=cp}
N 2680 0 2860 0 {lab=cn}
N 2920 -110 2920 -140 {lab=cp}
N 2920 -80 2960 -80 {lab=cp}
N 2960 -80 2960 -140 {lab=cp}
N 2840 -80 2880 -80 {lab=z}
N 2920 -50 2920 -20 {lab=g}
N 2920 -20 3000 -20 {lab=g}
N 2860 70 2860 0 {lab=cn}
N 2860 130 2860 200 {lab=vin}
N 2860 100 2790 100 {lab=vssa}
N 2720 -200 3000 -200 {lab=g}
N 3000 -200 3200 -200 {lab=g}
N 3200 -200 3600 -200 {lab=g}
N 3000 -200 3000 -20 {lab=g}
N 3000 -20 3000 100 {lab=g}
N 3000 100 2900 100 {lab=g}
N 3200 -200 3200 100 {lab=g}
N 3200 100 3260 100 {lab=g}
N 3300 70 3300 20 {lab=vout}
N 3300 20 3400 20 {lab=vout}
N 2780 200 2860 200 {lab=vin}
N 2860 200 3300 200 {lab=vin}
N 3300 130 3300 200 {lab=vin}
N 3600 -110 3600 -200 {lab=g}
N 3520 -80 3560 -80 {lab=vddi}
N 3600 -50 3600 -20 {lab=x}
N 3600 -20 3600 10 {lab=x}
N 3520 40 3560 40 {lab=smp_e}
N 3600 70 3600 400 {lab=vssa}
N -800 400 -520 400 {lab=vssa}
N -520 400 -400 400 {lab=vssa}
N -400 400 -300 400 {lab=vssa}
N -300 400 240 400 {lab=vssa}
N 240 400 760 400 {lab=vssa}
N 760 400 1060 400 {lab=vssa}
N 1060 400 1280 400 {lab=vssa}
N 1280 400 1580 400 {lab=vssa}
N 1580 400 2320 400 {lab=vssa}
N 2320 400 2680 400 {lab=vssa}
N 2680 400 3600 400 {lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -750 0 0 {name=Rtop
L=480
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -500 0 0 {name=Rmid
L=11040
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -300 0 0 {name=Rbot
L=480
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -420 -750 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -420 -500 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -420 -300 0 0 {name=l3 sig_type=std_logic lab=vssa}
T {Rtop, Rmid, Rbot: one res_high_po divider,} -300 -600 0 0 0.2 0.2 {}
T {so both insets are 4% of vdda over process,} -300 -582 0 0 0.2 0.2 {}
T {resistor corner and temperature; 0.14 uA at 1.8 V} -300 -564 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -600 0 0 {name=Cdi model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {Cdi, 20 um: supplies} -760 -620 0 0 0.2 0.2 {}
T {the clock edges and} -760 -602 0 0 0.2 0.2 {}
T {the recharge of Cb} -760 -584 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -300 0 0 {name=Csi model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {Csi, 8 um: holds vssi while} -280 -250 0 0 0.2 0.2 {}
T {Mn_inv discharges smp_n} -280 -232 0 0 0.2 0.2 {}
C {ipin.sym} -140 -540 0 0 {name=p1 lab=smp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mp_inv
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=Mn_inv
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -600 2 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -480 2 0 {name=l5 sig_type=std_logic lab=vssa}
T {Wp 1, Wn 0.5: minimum; on vddi and} 110 -690 0 0 0.2 0.2 {}
T {vssi, so the overshoot of smp} 110 -672 0 0 0.2 0.2 {}
T {stays inside the rating} 110 -654 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -510 0 0 {name=Cinv model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {Cinv, 2 um: damps the Miller} 260 -470 0 0 0.2 0.2 {}
T {kick of the clock edges} 260 -452 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -540 0 0 {name=l6 sig_type=std_logic lab=smp_n}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=Mp_dly
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -480 0 0 {name=Mn_dly
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -600 2 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 -480 2 0 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 -420 2 0 {name=l9 sig_type=std_logic lab=vssi}
T {Wp 1, Wn 0.5: drives z, smp_e and the} 630 -690 0 0 0.2 0.2 {}
T {hold stage; on vssi too, so smp_d} 630 -672 0 0 0.2 0.2 {}
T {never pulls far below the kick on smp_n} 630 -654 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -510 0 0 {name=Cdly model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {Cdly, 2 um: as Cinv} 780 -470 0 0 0.2 0.2 {}
C {lab_wire.sym} 940 -540 0 0 {name=l10 sig_type=std_logic lab=smp_d}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=Mp_hold
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -480 0 0 {name=Mn_hold
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -600 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 -480 2 0 {name=l12 sig_type=std_logic lab=vssa}
T {W 0.42, L 0.5 each: weak, so cn} 1150 -690 0 0 0.2 0.2 {}
T {is grounded only after g has} 1150 -672 0 0 0.2 0.2 {}
T {fallen and stays grounded} 1150 -654 0 0 0.2 0.2 {}
T {while g charges} 1150 -636 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -510 0 0 {name=Chold model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {Chold, 7 um: slows both} 1300 -470 0 0 0.2 0.2 {}
T {edges of hold to a few ns} 1300 -452 0 0 0.2 0.2 {}
C {lab_wire.sym} 1340 -540 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1460 -540 0 0 {name=l14 sig_type=std_logic lab=smp_d}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=Mp_off
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -480 0 0 {name=Mn_off
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -600 2 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 -480 2 0 {name=l16 sig_type=std_logic lab=vssa}
T {Wp 1, Wn 0.5: smp_e and z} 1670 -690 0 0 0.2 0.2 {}
T {switch together from smp_d} 1670 -672 0 0 0.2 0.2 {}
C {lab_wire.sym} 1640 -540 0 0 {name=l17 sig_type=std_logic lab=smp_e}
C {lab_pin.sym} 1980 -540 0 0 {name=l18 sig_type=std_logic lab=smp_d}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -600 0 0 {name=Mzp
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -480 0 0 {name=Mkick
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -600 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2100 -480 2 0 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 -420 2 0 {name=l21 sig_type=std_logic lab=cn}
T {W 0.5 each: z is pulled to cn and} 2190 -690 0 0 0.2 0.2 {}
T {never below it, so Mtop sees} 2190 -672 0 0 0.2 0.2 {}
T {vddi at most; narrow, so z} 2190 -654 0 0 0.2 0.2 {}
T {discharges gently into cn} 2190 -636 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -510 0 0 {name=Cz model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {Cz, 2 um: keeps the kick} 2340 -470 0 0 0.2 0.2 {}
T {on z near the rails} 2340 -452 0 0 0.2 0.2 {}
C {lab_wire.sym} 2380 -540 0 0 {name=l22 sig_type=std_logic lab=z}
C {lab_wire.sym} -160 -700 0 0 {name=l23 sig_type=std_logic lab=vddi}
C {lab_wire.sym} -160 -380 0 0 {name=l24 sig_type=std_logic lab=vssi}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 2 0 {name=Mchg
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2680 -270 0 0 {name=l25 sig_type=std_logic lab=vddi}
T {W 1: recharges Cb to vddi over} 2400 -300 0 0 0.2 0.2 {}
T {the 29 hold cycles; well on cp} 2400 -282 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 -80 0 0 {name=Cb model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cb, 15 um (459 fF): over 15 times} 2400 -110 0 0 0.2 0.2 {}
T {the load of g, so g reaches} 2400 -92 0 0 0.2 0.2 {}
T {vin + 0.9 vddi} 2400 -74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 100 0 0 {name=Mcn
L=0.15
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2680 100 2 0 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2580 100 0 0 {name=l27 sig_type=std_logic lab=hold}
T {W 10: grounds cn in hold; wide, so} 2370 150 0 0 0.2 0.2 {}
T {cn stays within 40 mV of ground} 2370 168 0 0 0.2 0.2 {}
T {while g charges from cp} 2370 186 0 0 0.2 0.2 {}
C {lab_wire.sym} 2800 -140 0 0 {name=l28 sig_type=std_logic lab=cp}
C {lab_wire.sym} 2760 0 0 0 {name=l29 sig_type=std_logic lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -80 0 0 {name=Mtop
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2840 -80 0 0 {name=l30 sig_type=std_logic lab=z}
T {W 1: connects cp to g; narrow, so g} 3020 -120 0 0 0.2 0.2 {}
T {charges over about 1 ns; well on cp} 3020 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 100 0 1 {name=Min
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2790 100 0 0 {name=l31 sig_type=std_logic lab=vssa}
T {W 2: lifts cn to vin while tracking} 3020 90 0 0 0.2 0.2 {}
C {lab_wire.sym} 3300 -200 0 0 {name=l32 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 3280 100 0 0 {name=Msw
L=0.15
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3300 100 2 0 {name=l33 sig_type=std_logic lab=vssa}
C {opin.sym} 3400 20 0 0 {name=p2 lab=vout}
C {ipin.sym} 2780 200 0 0 {name=p3 lab=vin}
T {W 8: keeps the tracking error of a} 3340 130 0 0 0.2 0.2 {}
T {4.7 pF side far below an LSB} 3340 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -80 0 0 {name=Mcas
L=0.15
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 -80 0 0 {name=l34 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 3600 -80 2 0 {name=l35 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 3600 -20 0 0 {name=l36 sig_type=std_logic lab=x}
T {W 10, gate on vddi: keeps the boosted} 3710 -170 0 0 0.2 0.2 {}
T {g off Moff; ten times Moff, so x} 3710 -152 0 0 0.2 0.2 {}
T {stays high while g falls} 3710 -134 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 40 0 0 {name=Moff
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 40 0 0 {name=l37 sig_type=std_logic lab=smp_e}
C {lab_pin.sym} 3600 40 2 0 {name=l38 sig_type=std_logic lab=vssa}
T {W 1: weak, so g falls in about 1 ns} 3710 40 0 0 0.2 0.2 {}
T {and Mcas stays within the rating} 3710 58 0 0 0.2 0.2 {}
C {iopin.sym} -800 400 0 1 {name=p5 lab=vssa}
C {iopin.sym} -800 -800 0 1 {name=p4 lab=vdda}
T {Bootstrapped sampling switch: Msw tracks vin with its gate at about vin + 0.9 vddi while smp is high} -800 -900 0 0 0.4 0.4 {}
