v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 320 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -100 -180 0 0 {name=p2 lab=r}
C {devices/opin.sym} 480 -130 0 0 {name=p3 lab=q}
C {devices/opin.sym} 480 370 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -100 -400 0 1 {name=p5 lab=vdda}
C {devices/iopin.sym} -100 500 0 1 {name=p6 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1
L=0.15
W=0.6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2
L=0.15
W=0.6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 -330 120 -400 {}
N 120 -270 120 -230 {}
N 120 -170 120 -130 {}
N 120 -130 120 -90 {}
N 120 -130 320 -130 {}
N 320 -130 320 -90 {}
N 320 -130 480 -130 {}
N 120 -30 120 0 {}
N 320 -30 320 0 {}
N 80 -300 0 -300 {}
N 0 -300 0 -180 {}
N 0 -180 0 -60 {}
N 0 -60 80 -60 {}
N -100 -180 0 -180 {}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l2 sig_type=std_logic lab=qb}
N -100 -400 120 -400 {}
N 0 0 120 0 {}
N 120 0 320 0 {}
N 120 -300 160 -300 {}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l3 sig_type=std_logic lab=vdda}
N 120 -200 160 -200 {}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l4 sig_type=std_logic lab=vdda}
N 120 -60 160 -60 {}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l5 sig_type=std_logic lab=vssa}
N 320 -60 360 -60 {}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M5
L=0.15
W=0.6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M6
L=0.15
W=0.6
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=M7
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M8
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 170 120 100 {}
N 120 230 120 270 {}
N 120 330 120 370 {}
N 120 370 120 410 {}
N 120 370 320 370 {}
N 320 370 320 410 {}
N 320 370 480 370 {}
N 120 470 120 500 {}
N 320 470 320 500 {}
N 80 200 0 200 {}
N 0 200 0 320 {}
N 0 320 0 440 {}
N 0 440 80 440 {}
N -100 320 0 320 {}
C {devices/lab_pin.sym} 80 300 0 0 {name=l7 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 440 0 0 {name=l8 sig_type=std_logic lab=q}
N 0 100 120 100 {}
N -100 500 120 500 {}
N 120 500 320 500 {}
N 120 200 160 200 {}
C {devices/lab_pin.sym} 160 200 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 120 300 160 300 {}
C {devices/lab_pin.sym} 160 300 0 1 {name=l10 sig_type=std_logic lab=vdda}
N 120 440 160 440 {}
C {devices/lab_pin.sym} 160 440 0 1 {name=l11 sig_type=std_logic lab=vssa}
N 320 440 360 440 {}
C {devices/lab_pin.sym} 360 440 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 0 0 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 0 100 0 0 {name=l14 sig_type=std_logic lab=vdda}
T {NOR of r and qb} 170 -380 0 0 0.2 0.2 {}
T {series PMOS 0.6/0.15: rises within a few ns} 170 -360 0 0 0.2 0.2 {}
T {NMOS 0.42/0.15, minimum} 170 -20 0 0 0.2 0.2 {}
T {NOR of s and q} 170 120 0 0 0.2 0.2 {}
T {series PMOS 0.6/0.15: rises within a few ns} 170 140 0 0 0.2 0.2 {}
T {NMOS 0.42/0.15, minimum} 170 480 0 0 0.2 0.2 {}
