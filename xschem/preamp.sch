v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 -20 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 840 -20 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 470 220 0 1 {name=p3 lab=outp}
C {devices/opin.sym} 330 220 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -380 -170 0 0 {name=p5 lab=tail_en}
C {devices/iopin.sym} 60 -150 0 1 {name=p6 lab=ibias}
C {devices/iopin.sym} -380 -400 0 1 {name=p7 lab=vdda}
C {devices/iopin.sym} -60 440 0 1 {name=p8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 220 -250 0 1 {name=M1
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -250 0 0 {name=M2[8:0]
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -130 0 0 {name=M3
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 240 -250 300 -250 {}
N 300 -250 360 -250 {}
N 200 -220 200 -190 {}
N 200 -190 300 -190 {}
N 300 -190 300 -250 {}
N 200 -190 200 -150 {}
N 200 -150 60 -150 {}
N 400 -220 400 -190 {}
N 400 -190 400 -160 {}
C {devices/lab_wire.sym} 400 -190 0 0 {name=l13 sig_type=std_logic lab=tail_top}
N 400 -100 400 20 {}
N 200 -250 140 -250 {}
C {devices/lab_pin.sym} 140 -250 0 0 {name=l1 sig_type=std_logic lab=vdda}
N 400 -250 460 -250 {}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l2 sig_type=std_logic lab=vdda}
N 400 -130 460 -130 {}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -260 -230 0 0 {name=M4
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -260 -110 0 0 {name=M5
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -280 -230 -280 -170 {}
N -280 -170 -280 -110 {}
N -380 -170 -280 -170 {}
N -240 -200 -240 -170 {}
N -240 -170 -240 -140 {}
N -240 -170 -100 -170 {}
N -100 -170 -100 -130 {}
N -100 -130 0 -130 {}
N 0 -130 360 -130 {}
C {devices/lab_wire.sym} 0 -130 0 0 {name=l14 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -240 -60 0 1 {name=l4 sig_type=std_logic lab=vssa}
N -240 -80 -240 -60 {}
N -240 -230 -180 -230 {}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l5 sig_type=std_logic lab=vdda}
N -240 -110 -180 -110 {}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 80 0 1 {name=M6
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M7
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 1 {name=M8
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=M9
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 80 50 80 20 {}
N 320 50 320 20 {}
N 480 50 480 20 {}
N 720 50 720 20 {}
N 80 20 320 20 {}
N 320 20 400 20 {}
N 400 20 480 20 {}
N 480 20 640 20 {}
N 640 20 720 20 {}
C {devices/lab_wire.sym} 640 20 0 0 {name=l15 sig_type=std_logic lab=tail}
N -40 -20 200 -20 {}
N 200 -20 200 80 {}
N 120 80 200 80 {}
N 200 80 280 80 {}
N 840 -20 600 -20 {}
N 600 -20 600 80 {}
N 520 80 600 80 {}
N 600 80 680 80 {}
N 80 80 20 80 {}
C {devices/lab_pin.sym} 20 80 0 0 {name=l7 sig_type=std_logic lab=vdda}
N 720 80 780 80 {}
C {devices/lab_pin.sym} 780 80 0 1 {name=l8 sig_type=std_logic lab=vdda}
N 320 80 400 80 {}
N 400 80 480 80 {}
N 400 80 400 110 {}
C {devices/lab_pin.sym} 400 110 3 0 {name=l9 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 290 0 0 {name=M10
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 290 0 1 {name=M11
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 80 110 80 140 {}
N 80 140 200 140 {}
N 200 140 320 140 {}
N 320 110 320 140 {}
N 480 110 480 140 {}
N 480 140 600 140 {}
N 600 140 720 140 {}
N 720 140 720 110 {}
N 200 140 200 220 {}
N 200 220 200 260 {}
N 160 290 160 220 {}
N 160 220 200 220 {}
N 600 140 600 220 {}
N 600 220 600 260 {}
N 640 290 640 220 {}
N 640 220 600 220 {}
N 200 220 330 220 {}
N 600 220 470 220 {}
N 200 320 200 440 {}
N 600 320 600 440 {}
N 200 290 260 290 {}
C {devices/lab_pin.sym} 260 290 0 1 {name=l10 sig_type=std_logic lab=vssa}
N 600 290 540 290 {}
C {devices/lab_pin.sym} 540 290 0 0 {name=l11 sig_type=std_logic lab=vssa}
N -380 -400 -240 -400 {}
N -240 -400 200 -400 {}
N 200 -400 400 -400 {}
N -240 -260 -240 -400 {}
N 200 -280 200 -400 {}
N 400 -280 400 -400 {}
N -60 440 200 440 {}
N 200 440 600 440 {}
T {enable inverter, minimum} -470 -330 0 0 0.2 0.2 {}
T {bias diode 1/1: the mirror's own finger,} -20 -360 0 0 0.2 0.2 {}
T {so narrow-width effects cancel} -20 -340 0 0 0.2 0.2 {}
T {tail mirror, nine 1/1 fingers: 9 x IBIAS, 2.25 uA} 520 -270 0 0 0.2 0.2 {}
T {tail switch 2/0.15: a few mV of drop} 520 -150 0 0 0.2 0.2 {}
T {input pair: four 8/1 quarters, two a side,} 470 -110 0 0 0.2 0.2 {}
T {16 um2 a side for offset, short L for channel charge} 470 -90 0 0 0.2 0.2 {}
T {diode loads 0.5/8: gain near 3.5 at 1.1 uA a side,} 250 330 0 0 0.2 0.2 {}
T {pair saturated at 0 V when slow and hot} 250 350 0 0 0.2 0.2 {}
