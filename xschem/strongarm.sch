v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -130 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 900 -130 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} -420 -190 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 900 80 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -100 80 0 1 {name=p5 lab=outn}
C {devices/iopin.sym} -420 -400 0 1 {name=p6 lab=vdda}
C {devices/iopin.sym} -420 300 0 1 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -130 0 0 {name=M2
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -320 -250 -320 -190 {}
N -320 -190 -320 -130 {}
N -420 -190 -320 -190 {}
N -280 -220 -280 -190 {}
N -280 -190 -280 -160 {}
N -280 -190 -160 -190 {}
N -160 -190 -160 -250 {}
N -160 -250 100 -250 {}
N 100 -250 360 -250 {}
C {devices/lab_wire.sym} 100 -250 0 0 {name=l1 sig_type=std_logic lab=clk_b}
N -280 -100 -280 300 {}
N -280 -250 -240 -250 {}
C {devices/lab_pin.sym} -240 -250 0 1 {name=l2 sig_type=std_logic lab=vdda}
N -280 -130 -240 -130 {}
C {devices/lab_pin.sym} -240 -130 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 380 -250 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -130 0 0 {name=M4
L=0.5
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -130 0 1 {name=M5
L=0.5
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 400 -220 400 -190 {}
N 260 -160 260 -190 {}
N 260 -190 330 -190 {}
N 330 -190 400 -190 {}
N 400 -190 540 -190 {}
N 540 -160 540 -190 {}
C {devices/lab_wire.sym} 330 -190 0 0 {name=l4 sig_type=std_logic lab=tail}
N -100 -130 220 -130 {}
N 900 -130 580 -130 {}
N 400 -250 440 -250 {}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l5 sig_type=std_logic lab=vdda}
N 260 -130 300 -130 {}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l6 sig_type=std_logic lab=vdda}
N 540 -130 500 -130 {}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 1 {name=M6
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M7
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 140 0 1 {name=M8
L=0.5
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=M9
L=0.5
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 -100 260 -70 {}
N 260 -70 260 -30 {}
N 540 -100 540 -70 {}
N 540 -70 540 -30 {}
N 260 30 260 50 {}
N 260 50 260 80 {}
N 260 80 260 110 {}
N 540 30 540 50 {}
N 540 50 540 80 {}
N 540 80 540 110 {}
N 300 0 300 90 {}
N 300 90 300 140 {}
N 500 0 500 90 {}
N 500 90 500 140 {}
N 260 50 500 90 {}
N 540 50 300 90 {}
N 260 170 260 300 {}
N 540 170 540 300 {}
N 260 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
N 540 0 580 0 {}
C {devices/lab_pin.sym} 580 0 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 260 140 220 140 {}
C {devices/lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=vssa}
N 540 140 580 140 {}
C {devices/lab_pin.sym} 580 140 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -20 -40 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -40 0 1 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} -20 110 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 820 110 0 1 {name=M11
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
N 260 -70 200 -70 {}
N 200 -70 0 -70 {}
C {devices/lab_wire.sym} 200 -70 0 0 {name=l12 sig_type=std_logic lab=side_n}
N 540 -70 600 -70 {}
N 600 -70 800 -70 {}
C {devices/lab_wire.sym} 600 -70 0 0 {name=l13 sig_type=std_logic lab=side_p}
N 260 80 0 80 {}
N 0 80 -100 80 {}
N 540 80 800 80 {}
N 800 80 900 80 {}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l14 sig_type=std_logic lab=clk_b}
N 0 -40 40 -40 {}
C {devices/lab_pin.sym} 40 -40 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -40 110 0 0 {name=l16 sig_type=std_logic lab=clk_b}
N 0 110 40 110 {}
C {devices/lab_pin.sym} 40 110 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 840 -40 0 1 {name=l18 sig_type=std_logic lab=clk_b}
N 800 -40 760 -40 {}
C {devices/lab_pin.sym} 760 -40 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 840 110 0 1 {name=l20 sig_type=std_logic lab=clk_b}
N 800 110 760 110 {}
C {devices/lab_pin.sym} 760 110 0 0 {name=l21 sig_type=std_logic lab=vssa}
N 0 -10 0 10 {}
C {devices/lab_pin.sym} 0 10 0 1 {name=l22 sig_type=std_logic lab=vssa}
N 800 -10 800 10 {}
C {devices/lab_pin.sym} 800 10 0 1 {name=l23 sig_type=std_logic lab=vssa}
N 0 140 0 300 {}
N 800 140 800 300 {}
N -420 -400 -280 -400 {}
N -280 -400 400 -400 {}
N -280 -280 -280 -400 {}
N 400 -280 400 -400 {}
N -420 300 -280 300 {}
N -280 300 0 300 {}
N 0 300 260 300 {}
N 260 300 540 300 {}
N 540 300 800 300 {}
T {clock inverter 1/0.15 and 0.84/0.15, drawn in halves} -470 -330 0 0 0.2 0.2 {}
T {tail switch 1/0.15: the slow corner still} 450 -330 0 0 0.2 0.2 {}
T {decides in about 5 of its 15 ns} 450 -310 0 0 0.2 0.2 {}
T {input pair lvt 5/0.5: low threshold under a 0.8 V} 600 -110 0 0 0.2 0.2 {}
T {input, and small, so its reset kick settles in time} 600 -90 0 0 0.2 0.2 {}
T {cross-coupled PMOS lvt 1/0.5:} 310 -50 0 0 0.2 0.2 {}
T {engage early at the slow corner} 310 -30 0 0 0.2 0.2 {}
T {cross-coupled NMOS 0.5/0.5:} 310 190 0 0 0.2 0.2 {}
T {L 0.5 for matching} 310 210 0 0 0.2 0.2 {}
T {resets 0.42/0.15, minimum: sides and} -250 200 0 0 0.2 0.2 {}
T {outputs low while clk is low} -250 220 0 0 0.2 0.2 {}
