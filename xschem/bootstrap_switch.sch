v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -560 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=smp}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=Mp_inv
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
C {lab_pin.sym} 20 -930 2 0 {name=l6 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 20 -870 2 0 {name=l7 sig_type=std_logic lab=smp_n}
C {lab_pin.sym} -20 -900 0 0 {name=l8 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 -900 2 0 {name=l9 sig_type=std_logic lab=vdda}
T {clock inverter, minimum; on vddi and vssi, so the overshoot of smp from its driver stays inside the rating} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=Mn_inv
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
C {lab_pin.sym} 20 -830 2 0 {name=l10 sig_type=std_logic lab=smp_n}
C {lab_pin.sym} 20 -770 2 0 {name=l11 sig_type=std_logic lab=vssi}
C {lab_pin.sym} -20 -800 0 0 {name=l12 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 -800 2 0 {name=l13 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=Mp_dly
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
C {lab_pin.sym} 20 -680 2 0 {name=l14 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 20 -620 2 0 {name=l15 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} -20 -650 0 0 {name=l16 sig_type=std_logic lab=smp_n}
C {lab_pin.sym} 20 -650 2 0 {name=l17 sig_type=std_logic lab=vdda}
T {second inverter: drives z, the third inverter and the slow hold stage} 60 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=Mn_dly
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
C {lab_pin.sym} 20 -580 2 0 {name=l18 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 20 -520 2 0 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 -550 0 0 {name=l20 sig_type=std_logic lab=smp_n}
C {lab_pin.sym} 20 -550 2 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mp_hold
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
C {lab_pin.sym} 20 -430 2 0 {name=l22 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 20 -370 2 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 -400 0 0 {name=l24 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 20 -400 2 0 {name=l25 sig_type=std_logic lab=vdda}
T {weak, with Chold: cn is grounded only after g has fallen} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mn_hold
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
C {lab_pin.sym} 20 -330 2 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 -270 2 0 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 -300 0 0 {name=l28 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 20 -300 2 0 {name=l29 sig_type=std_logic lab=vssa}
T {weak, with Chold: cn stays grounded while g charges, so it never goes below ground} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -350 0 0 {name=Chold model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -380 2 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} -200 -320 2 0 {name=l31 sig_type=std_logic lab=vssa}
T {Chold, 7 um square: slows both edges of hold to a few ns} -360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Msw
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
C {lab_pin.sym} 20 -180 2 0 {name=l32 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 -120 2 0 {name=l33 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 -150 0 0 {name=l34 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -150 2 0 {name=l35 sig_type=std_logic lab=vssa}
T {main switch: W=8 keeps the tracking error of a 4.7 pF side far below an LSB} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min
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
C {lab_pin.sym} 20 -30 2 0 {name=l36 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 30 2 0 {name=l37 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 0 2 0 {name=l39 sig_type=std_logic lab=vssa}
T {input-side device: lifts the boost cap bottom to vin} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mcn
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
C {lab_pin.sym} 20 120 2 0 {name=l40 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 180 2 0 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 150 0 0 {name=l42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 150 2 0 {name=l43 sig_type=std_logic lab=vssa}
T {grounds the boost cap bottom in hold; wide, so cn stays within 40 mV of ground while g charges from cp} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mchg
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
C {lab_pin.sym} 20 270 2 0 {name=l44 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 330 2 0 {name=l45 sig_type=std_logic lab=vddi}
C {lab_pin.sym} -20 300 0 0 {name=l46 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 300 2 0 {name=l47 sig_type=std_logic lab=cp}
T {recharges the boost cap to vddi over 29 hold cycles; well on cp} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=Mtop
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
C {lab_pin.sym} 20 420 2 0 {name=l48 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 480 2 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 450 0 0 {name=l50 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 450 2 0 {name=l51 sig_type=std_logic lab=cp}
T {connects the boosted cap to g; well on cp; narrow, so g charges over about 1 ns and kicks cn less} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mkick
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
C {lab_pin.sym} 20 570 2 0 {name=l52 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 630 2 0 {name=l53 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 600 0 0 {name=l54 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 20 600 2 0 {name=l55 sig_type=std_logic lab=vssa}
T {with Mzp an inverter from smp_d onto z, sourced from cn: z follows cn while tracking, so Mtop keeps its vgs within vddi; narrow, so z discharges gently into cn} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=Mzp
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
C {lab_pin.sym} 20 720 2 0 {name=l56 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 20 780 2 0 {name=l57 sig_type=std_logic lab=z}
C {lab_pin.sym} -20 750 0 0 {name=l58 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 20 750 2 0 {name=l59 sig_type=std_logic lab=vdda}
T {holds z at vddi, so Mtop is off in hold} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mcas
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
C {lab_pin.sym} 20 870 2 0 {name=l60 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 930 2 0 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 900 0 0 {name=l62 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 20 900 2 0 {name=l63 sig_type=std_logic lab=vssa}
T {cascode, gate on vddi: keeps the boosted g off Moff; much wider than Moff, so x stays high while g falls} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=Moff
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
C {lab_pin.sym} 20 1020 2 0 {name=l64 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1080 2 0 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1050 0 0 {name=l66 sig_type=std_logic lab=smp_e}
C {lab_pin.sym} 20 1050 2 0 {name=l67 sig_type=std_logic lab=vssa}
T {weak pull-down: g falls in about 1 ns and Mcas keeps its vds below vddi} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 750 0 0 {name=Cz model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 720 2 0 {name=l68 sig_type=std_logic lab=z}
C {lab_pin.sym} -200 780 2 0 {name=l69 sig_type=std_logic lab=vssa}
T {Cz, 2 um square: keeps the Miller kick of the clock edges on z near the rails} -360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -600 0 0 {name=Cdly model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -630 2 0 {name=l70 sig_type=std_logic lab=smp_d}
C {lab_pin.sym} -200 -570 2 0 {name=l71 sig_type=std_logic lab=vssa}
T {Cdly, 2 um square: keeps the Miller kick of the clock edges on smp_d near the rails} -360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -850 0 0 {name=Cinv model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -880 2 0 {name=l72 sig_type=std_logic lab=smp_n}
C {lab_pin.sym} -200 -820 2 0 {name=l73 sig_type=std_logic lab=vssa}
T {Cinv, 2 um square: keeps the Miller kick of the clock edges on smp_n near the rails} -360 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 150 0 0 {name=Cb model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 120 2 0 {name=l74 sig_type=std_logic lab=cp}
C {lab_pin.sym} -200 180 2 0 {name=l75 sig_type=std_logic lab=cn}
T {boost cap, 15 um square (about 459 fF): over 15 times the g node load, so g reaches vin plus 0.9 vddi} -360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=Mp_off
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
C {lab_pin.sym} 820 -870 2 0 {name=l80d sig_type=std_logic lab=smp_e}
C {lab_pin.sym} 820 -930 2 0 {name=l80s sig_type=std_logic lab=vddi}
C {lab_pin.sym} 780 -900 0 0 {name=l80g sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 820 -900 2 0 {name=l80b sig_type=std_logic lab=vdda}
T {third inverter: smp_e and z both switch from smp_d, as smp_n and z once did from smp} 860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=Mn_off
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
C {lab_pin.sym} 820 -830 2 0 {name=l81d sig_type=std_logic lab=smp_e}
C {lab_pin.sym} 820 -770 2 0 {name=l81s sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 -800 0 0 {name=l81g sig_type=std_logic lab=smp_d}
C {lab_pin.sym} 820 -800 2 0 {name=l81b sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -600 0 0 {name=Rtop
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -630 2 0 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -570 2 0 {name=l83 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 780 -600 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {about 150 kOhm: the bleed current sets vddi 40 to 65 mV below vdda, more than any clock overshoot} 860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -450 0 0 {name=Rbot
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -480 2 0 {name=l85 sig_type=std_logic lab=vssi}
C {lab_pin.sym} 800 -420 2 0 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 -450 0 0 {name=l87 sig_type=std_logic lab=vssa}
T {about 150 kOhm: vssi sits 40 to 50 mV above vssa, well above the 18 mV overshoot of smp} 860 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=Cdi model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 2 0 {name=l88 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 800 -270 2 0 {name=l89 sig_type=std_logic lab=vssa}
T {Cdi, 20 um square: supplies the clock edges, the charging of Chold and the recharge of Cb} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=Csi model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 2 0 {name=l90 sig_type=std_logic lab=vssi}
C {lab_pin.sym} 800 -120 2 0 {name=l91 sig_type=std_logic lab=vssa}
T {Csi, 8 um square: holds vssi while Mn_inv discharges smp_n} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=Rmid
L=5520
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 2 0 {name=l92 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 800 30 2 0 {name=l93 sig_type=std_logic lab=vssi}
C {lab_pin.sym} 780 0 0 0 {name=l94 sig_type=std_logic lab=vssa}
