v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -120 -140 -40 -140 {lab=d1}
N -40 -200 -40 -140 {lab=d1}
N -40 -140 -40 -80 {lab=d1}
N -40 -200 -20 -200 {lab=d1}
N -40 -80 -20 -80 {lab=d1}
N 20 -230 20 -300 {lab=vref}
N 20 -200 60 -200 {lab=vref}
N 60 -200 60 -300 {lab=vref}
N 20 -50 20 0 {lab=vss}
N 20 -80 60 -80 {lab=vss}
N 60 -80 60 0 {lab=vss}
N 20 -170 20 -140 {lab=b1}
N 20 -140 20 -110 {lab=b1}
N 20 -140 360 -140 {lab=b1}
N 360 -140 360 -390 {lab=b1}
N 360 -450 360 -560 {lab=top}
N 500 -140 580 -140 {lab=d2}
N 580 -200 580 -140 {lab=d2}
N 580 -140 580 -80 {lab=d2}
N 580 -200 600 -200 {lab=d2}
N 580 -80 600 -80 {lab=d2}
N 640 -230 640 -300 {lab=vref}
N 640 -200 680 -200 {lab=vref}
N 680 -200 680 -300 {lab=vref}
N 640 -50 640 0 {lab=vss}
N 640 -80 680 -80 {lab=vss}
N 680 -80 680 0 {lab=vss}
N 640 -170 640 -140 {lab=b2}
N 640 -140 640 -110 {lab=b2}
N 640 -140 980 -140 {lab=b2}
N 980 -140 980 -390 {lab=b2}
N 980 -450 980 -560 {lab=top}
N 1120 -140 1200 -140 {lab=d3}
N 1200 -200 1200 -140 {lab=d3}
N 1200 -140 1200 -80 {lab=d3}
N 1200 -200 1220 -200 {lab=d3}
N 1200 -80 1220 -80 {lab=d3}
N 1260 -230 1260 -300 {lab=vref}
N 1260 -200 1300 -200 {lab=vref}
N 1300 -200 1300 -300 {lab=vref}
N 1260 -50 1260 0 {lab=vss}
N 1260 -80 1300 -80 {lab=vss}
N 1300 -80 1300 0 {lab=vss}
N 1260 -170 1260 -140 {lab=b3}
N 1260 -140 1260 -110 {lab=b3}
N 1260 -140 1600 -140 {lab=b3}
N 1600 -140 1600 -390 {lab=b3}
N 1600 -450 1600 -560 {lab=top}
N 1740 -140 1820 -140 {lab=d4}
N 1820 -200 1820 -140 {lab=d4}
N 1820 -140 1820 -80 {lab=d4}
N 1820 -200 1840 -200 {lab=d4}
N 1820 -80 1840 -80 {lab=d4}
N 1880 -230 1880 -300 {lab=vref}
N 1880 -200 1920 -200 {lab=vref}
N 1920 -200 1920 -300 {lab=vref}
N 1880 -50 1880 0 {lab=vss}
N 1880 -80 1920 -80 {lab=vss}
N 1920 -80 1920 0 {lab=vss}
N 1880 -170 1880 -140 {lab=b4}
N 1880 -140 1880 -110 {lab=b4}
N 1880 -140 2220 -140 {lab=b4}
N 2220 -140 2220 -390 {lab=b4}
N 2220 -450 2220 -560 {lab=top}
N 2360 -140 2440 -140 {lab=d5}
N 2440 -200 2440 -140 {lab=d5}
N 2440 -140 2440 -80 {lab=d5}
N 2440 -200 2460 -200 {lab=d5}
N 2440 -80 2460 -80 {lab=d5}
N 2500 -230 2500 -300 {lab=vref}
N 2500 -200 2540 -200 {lab=vref}
N 2540 -200 2540 -300 {lab=vref}
N 2500 -50 2500 0 {lab=vss}
N 2500 -80 2540 -80 {lab=vss}
N 2540 -80 2540 0 {lab=vss}
N 2500 -170 2500 -140 {lab=b5}
N 2500 -140 2500 -110 {lab=b5}
N 2500 -140 2840 -140 {lab=b5}
N 2840 -140 2840 -390 {lab=b5}
N 2840 -450 2840 -560 {lab=top}
N 2980 -140 3060 -140 {lab=d6}
N 3060 -200 3060 -140 {lab=d6}
N 3060 -140 3060 -80 {lab=d6}
N 3060 -200 3080 -200 {lab=d6}
N 3060 -80 3080 -80 {lab=d6}
N 3120 -230 3120 -300 {lab=vref}
N 3120 -200 3160 -200 {lab=vref}
N 3160 -200 3160 -300 {lab=vref}
N 3120 -50 3120 0 {lab=vss}
N 3120 -80 3160 -80 {lab=vss}
N 3160 -80 3160 0 {lab=vss}
N 3120 -170 3120 -140 {lab=b6}
N 3120 -140 3120 -110 {lab=b6}
N 3120 -140 3460 -140 {lab=b6}
N 3460 -140 3460 -390 {lab=b6}
N 3460 -450 3460 -560 {lab=top}
N 3600 -140 3680 -140 {lab=d7}
N 3680 -200 3680 -140 {lab=d7}
N 3680 -140 3680 -80 {lab=d7}
N 3680 -200 3700 -200 {lab=d7}
N 3680 -80 3700 -80 {lab=d7}
N 3740 -230 3740 -300 {lab=vref}
N 3740 -200 3780 -200 {lab=vref}
N 3780 -200 3780 -300 {lab=vref}
N 3740 -50 3740 0 {lab=vss}
N 3740 -80 3780 -80 {lab=vss}
N 3780 -80 3780 0 {lab=vss}
N 3740 -170 3740 -140 {lab=b7}
N 3740 -140 3740 -110 {lab=b7}
N 3740 -140 4080 -140 {lab=b7}
N 4080 -140 4080 -390 {lab=b7}
N 4080 -450 4080 -560 {lab=top}
N 4220 -140 4300 -140 {lab=d8}
N 4300 -200 4300 -140 {lab=d8}
N 4300 -140 4300 -80 {lab=d8}
N 4300 -200 4320 -200 {lab=d8}
N 4300 -80 4320 -80 {lab=d8}
N 4360 -230 4360 -300 {lab=vref}
N 4360 -200 4400 -200 {lab=vref}
N 4400 -200 4400 -300 {lab=vref}
N 4360 -50 4360 0 {lab=vss}
N 4360 -80 4400 -80 {lab=vss}
N 4400 -80 4400 0 {lab=vss}
N 4360 -170 4360 -140 {lab=b8}
N 4360 -140 4360 -110 {lab=b8}
N 4360 -140 4700 -140 {lab=b8}
N 4700 -140 4700 -390 {lab=b8}
N 4700 -450 4700 -560 {lab=top}
N 4840 -140 4920 -140 {lab=d9}
N 4920 -200 4920 -140 {lab=d9}
N 4920 -140 4920 -80 {lab=d9}
N 4920 -200 4940 -200 {lab=d9}
N 4920 -80 4940 -80 {lab=d9}
N 4980 -230 4980 -300 {lab=vref}
N 4980 -200 5020 -200 {lab=vref}
N 5020 -200 5020 -300 {lab=vref}
N 4980 -50 4980 0 {lab=vss}
N 4980 -80 5020 -80 {lab=vss}
N 5020 -80 5020 0 {lab=vss}
N 4980 -170 4980 -140 {lab=b9}
N 4980 -140 4980 -110 {lab=b9}
N 4980 -140 5320 -140 {lab=b9}
N 5320 -140 5320 -390 {lab=b9}
N 5320 -450 5320 -560 {lab=top}
N 5460 -140 5540 -140 {lab=d10}
N 5540 -200 5540 -140 {lab=d10}
N 5540 -140 5540 -80 {lab=d10}
N 5540 -200 5560 -200 {lab=d10}
N 5540 -80 5560 -80 {lab=d10}
N 5600 -230 5600 -300 {lab=vref}
N 5600 -200 5640 -200 {lab=vref}
N 5640 -200 5640 -300 {lab=vref}
N 5600 -50 5600 0 {lab=vss}
N 5600 -80 5640 -80 {lab=vss}
N 5640 -80 5640 0 {lab=vss}
N 5600 -170 5600 -140 {lab=b10}
N 5600 -140 5600 -110 {lab=b10}
N 5600 -140 5940 -140 {lab=b10}
N 5940 -140 5940 -390 {lab=b10}
N 5940 -450 5940 -560 {lab=top}
N 6080 -140 6160 -140 {lab=d11}
N 6160 -200 6160 -140 {lab=d11}
N 6160 -140 6160 -80 {lab=d11}
N 6160 -200 6180 -200 {lab=d11}
N 6160 -80 6180 -80 {lab=d11}
N 6220 -230 6220 -300 {lab=vref}
N 6220 -200 6260 -200 {lab=vref}
N 6260 -200 6260 -300 {lab=vref}
N 6220 -50 6220 0 {lab=vss}
N 6220 -80 6260 -80 {lab=vss}
N 6260 -80 6260 0 {lab=vss}
N 6220 -170 6220 -140 {lab=b11}
N 6220 -140 6220 -110 {lab=b11}
N 6220 -140 6560 -140 {lab=b11}
N 6560 -140 6560 -390 {lab=b11}
N 6560 -450 6560 -560 {lab=top}
N 6700 -140 6780 -140 {lab=inj}
N 6780 -200 6780 -140 {lab=inj}
N 6780 -140 6780 -80 {lab=inj}
N 6780 -200 6800 -200 {lab=inj}
N 6780 -80 6800 -80 {lab=inj}
N 6840 -230 6840 -300 {lab=vref}
N 6840 -200 6880 -200 {lab=vref}
N 6880 -200 6880 -300 {lab=vref}
N 6840 -50 6840 0 {lab=vss}
N 6840 -80 6880 -80 {lab=vss}
N 6880 -80 6880 0 {lab=vss}
N 6840 -170 6840 -140 {lab=ba}
N 6840 -140 6840 -110 {lab=ba}
N 6840 -140 7180 -140 {lab=ba}
N 7180 -140 7180 -390 {lab=ba}
N 7180 -450 7180 -560 {lab=top}
N 7440 -390 7440 0 {lab=vss}
N 7440 -450 7440 -560 {lab=top}
N 7740 -390 7740 0 {lab=vss}
N 7740 -450 7740 -560 {lab=top}
N -280 -560 360 -560 {lab=top}
N 360 -560 980 -560 {lab=top}
N 980 -560 1600 -560 {lab=top}
N 1600 -560 2220 -560 {lab=top}
N 2220 -560 2840 -560 {lab=top}
N 2840 -560 3460 -560 {lab=top}
N 3460 -560 4080 -560 {lab=top}
N 4080 -560 4700 -560 {lab=top}
N 4700 -560 5320 -560 {lab=top}
N 5320 -560 5940 -560 {lab=top}
N 5940 -560 6560 -560 {lab=top}
N 6560 -560 7180 -560 {lab=top}
N 7180 -560 7440 -560 {lab=top}
N 7440 -560 7740 -560 {lab=top}
N -280 -300 20 -300 {lab=vref}
N 20 -300 60 -300 {lab=vref}
N 60 -300 640 -300 {lab=vref}
N 640 -300 680 -300 {lab=vref}
N 680 -300 1260 -300 {lab=vref}
N 1260 -300 1300 -300 {lab=vref}
N 1300 -300 1880 -300 {lab=vref}
N 1880 -300 1920 -300 {lab=vref}
N 1920 -300 2500 -300 {lab=vref}
N 2500 -300 2540 -300 {lab=vref}
N 2540 -300 3120 -300 {lab=vref}
N 3120 -300 3160 -300 {lab=vref}
N 3160 -300 3740 -300 {lab=vref}
N 3740 -300 3780 -300 {lab=vref}
N 3780 -300 4360 -300 {lab=vref}
N 4360 -300 4400 -300 {lab=vref}
N 4400 -300 4980 -300 {lab=vref}
N 4980 -300 5020 -300 {lab=vref}
N 5020 -300 5600 -300 {lab=vref}
N 5600 -300 5640 -300 {lab=vref}
N 5640 -300 6220 -300 {lab=vref}
N 6220 -300 6260 -300 {lab=vref}
N 6260 -300 6840 -300 {lab=vref}
N 6840 -300 6880 -300 {lab=vref}
N -280 0 20 0 {lab=vss}
N 20 0 60 0 {lab=vss}
N 60 0 640 0 {lab=vss}
N 640 0 680 0 {lab=vss}
N 680 0 1260 0 {lab=vss}
N 1260 0 1300 0 {lab=vss}
N 1300 0 1880 0 {lab=vss}
N 1880 0 1920 0 {lab=vss}
N 1920 0 2500 0 {lab=vss}
N 2500 0 2540 0 {lab=vss}
N 2540 0 3120 0 {lab=vss}
N 3120 0 3160 0 {lab=vss}
N 3160 0 3740 0 {lab=vss}
N 3740 0 3780 0 {lab=vss}
N 3780 0 4360 0 {lab=vss}
N 4360 0 4400 0 {lab=vss}
N 4400 0 4980 0 {lab=vss}
N 4980 0 5020 0 {lab=vss}
N 5020 0 5600 0 {lab=vss}
N 5600 0 5640 0 {lab=vss}
N 5640 0 6220 0 {lab=vss}
N 6220 0 6260 0 {lab=vss}
N 6260 0 6840 0 {lab=vss}
N 6840 0 6880 0 {lab=vss}
N 6880 0 7440 0 {lab=vss}
N 7440 0 7740 0 {lab=vss}
C {ipin.sym} -120 -140 0 0 {name=p2 lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=Mp_1
L=0.35
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=Mn_1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -420 0 0 {name=C1[227:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=8: lvt, 1.2 V of gate drive from vref,} 110 -250 0 0 0.25 0.25 {}
T {restores 228 units within the low phase} 110 -228 0 0 0.25 0.25 {}
T {W=2: step 1 falls within a few ns} 110 -95 0 0 0.25 0.25 {}
T {step 1: 228 units of 2 um,} 480 -445 0 0 0.25 0.25 {}
T {radix near 1.8 to the next step} 480 -423 0 0 0.25 0.25 {}
C {ipin.sym} 500 -140 0 0 {name=p3 lab=d2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -200 0 0 {name=Mp_2
L=0.35
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=Mn_2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -420 0 0 {name=C2[126:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=5: about 25 units a um, so b2 recovers} 730 -250 0 0 0.25 0.25 {}
T {quickly from the kick of step 1} 730 -228 0 0 0.25 0.25 {}
T {W=1: 127 units} 730 -95 0 0 0.25 0.25 {}
T {step 2: 127 units} 1100 -445 0 0 0.25 0.25 {}
C {ipin.sym} 1120 -140 0 0 {name=p4 lab=d3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -200 0 0 {name=Mp_3
L=0.35
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -80 0 0 {name=Mn_3
L=0.15
W=0.6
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -420 0 0 {name=C3[69:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=3: about 25 units a um, as step 2} 1350 -250 0 0 0.25 0.25 {}
T {W=0.6: 70 units} 1350 -95 0 0 0.25 0.25 {}
T {step 3: 70 units} 1720 -445 0 0 0.25 0.25 {}
C {ipin.sym} 1740 -140 0 0 {name=p5 lab=d4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -200 0 0 {name=Mp_4
L=0.35
W=1.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -80 0 0 {name=Mn_4
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -420 0 0 {name=C4[38:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=1.5: about 25 units a um} 1970 -250 0 0 0.25 0.25 {}
T {minimum} 1970 -95 0 0 0.25 0.25 {}
T {step 4: 39 units} 2340 -445 0 0 0.25 0.25 {}
C {ipin.sym} 2360 -140 0 0 {name=p6 lab=d5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -200 0 0 {name=Mp_5
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -80 0 0 {name=Mn_5
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -420 0 0 {name=C5[21:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=1: about 22 units a um} 2590 -250 0 0 0.25 0.25 {}
T {minimum} 2590 -95 0 0 0.25 0.25 {}
T {step 5: 22 units} 2960 -445 0 0 0.25 0.25 {}
C {ipin.sym} 2980 -140 0 0 {name=p7 lab=d6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -200 0 0 {name=Mp_6
L=0.35
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -80 0 0 {name=Mn_6
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 -420 0 0 {name=C6[11:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=0.5: about 24 units a um} 3210 -250 0 0 0.25 0.25 {}
T {minimum} 3210 -95 0 0 0.25 0.25 {}
T {step 6: 12 units} 3580 -445 0 0 0.25 0.25 {}
C {ipin.sym} 3600 -140 0 0 {name=p8 lab=d7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -200 0 0 {name=Mp_7
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -80 0 0 {name=Mn_7
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 4080 -420 0 0 {name=C7[6:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {minimum} 3830 -250 0 0 0.25 0.25 {}
T {minimum} 3830 -95 0 0 0.25 0.25 {}
T {step 7: 7 units} 4200 -445 0 0 0.25 0.25 {}
C {ipin.sym} 4220 -140 0 0 {name=p9 lab=d8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 -200 0 0 {name=Mp_8
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4340 -80 0 0 {name=Mn_8
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -420 0 0 {name=C8[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {minimum} 4450 -250 0 0 0.25 0.25 {}
T {minimum} 4450 -95 0 0 0.25 0.25 {}
T {step 8: 4 units} 4820 -445 0 0 0.25 0.25 {}
C {ipin.sym} 4840 -140 0 0 {name=p10 lab=d9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 -200 0 0 {name=Mp_9
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4960 -80 0 0 {name=Mn_9
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5320 -420 0 0 {name=C9[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {minimum} 5070 -250 0 0 0.25 0.25 {}
T {minimum} 5070 -95 0 0 0.25 0.25 {}
T {step 9: 2 units} 5440 -445 0 0 0.25 0.25 {}
C {ipin.sym} 5460 -140 0 0 {name=p11 lab=d10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5580 -200 0 0 {name=Mp_10
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5580 -80 0 0 {name=Mn_10
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5940 -420 0 0 {name=C10 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
T {minimum} 5690 -250 0 0 0.25 0.25 {}
T {minimum} 5690 -95 0 0 0.25 0.25 {}
T {step 10: one 2.1 um cap, between} 6060 -445 0 0 0.25 0.25 {}
T {s9/2 and 2 s11, so the bottom} 6060 -423 0 0 0.25 0.25 {}
T {is not binary} 6060 -401 0 0 0.25 0.25 {}
C {ipin.sym} 6080 -140 0 0 {name=p12 lab=d11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 -200 0 0 {name=Mp_11
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -80 0 0 {name=Mn_11
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 6560 -420 0 0 {name=C11 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
T {minimum} 6310 -250 0 0 0.25 0.25 {}
T {minimum} 6310 -95 0 0 0.25 0.25 {}
T {step 11: one 1.55 um cap,} 6680 -445 0 0 0.25 0.25 {}
T {near 0.6 LSB} 6680 -423 0 0 0.25 0.25 {}
C {ipin.sym} 6700 -140 0 0 {name=p13 lab=inj}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6820 -200 0 0 {name=Mp_a
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6820 -80 0 0 {name=Mn_a
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 7180 -420 0 0 {name=Ca[11:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {W=1: 12 units} 6930 -250 0 0 0.25 0.25 {}
T {minimum} 6930 -95 0 0 0.25 0.25 {}
T {Ca: 12 units give a near 12 LSB} 7300 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7440 -420 0 0 {name=Cd model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {Cd: one dummy unit,} 7560 -445 0 0 0.25 0.25 {}
T {bottom plate on vss} 7560 -423 0 0 0.25 0.25 {}
C {capa.sym} 7740 -420 0 0 {name=Cwire
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {wire estimate: top-plate} 7860 -445 0 0 0.25 0.25 {}
T {routing over the array} 7860 -423 0 0 0.25 0.25 {}
C {iopin.sym} -280 -560 0 1 {name=p1 lab=top}
C {iopin.sym} -280 -300 0 1 {name=p14 lab=vref}
C {iopin.sym} -280 0 0 1 {name=p15 lab=vss}
T {DAC, one side: 11 sub-radix-2 steps, injection Ca and dummy Cd on the shared top plate} -280 -760 0 0 0.5 0.5 {}
T {Each unit of an array is its own instance, so each draws its own mismatch.} -280 -700 0 0 0.3 0.3 {}
