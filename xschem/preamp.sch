v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=tail_en}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {bias diode, W/L 4 keeps its overdrive low so the tail keeps its headroom} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
L=1
W=14
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {tail mirror, W ratio 3.5 gives about 2.6 uA} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {tail switch, wide for a drop of a few mV} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=tail_en}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {enable inverter, minimum} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=tail_en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vssa}
T {enable inverter, minimum} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {input pair quarter, area set by offset, L short for channel charge} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {input pair quarter, area set by offset, L short for channel charge} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M8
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
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 170 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {input pair quarter, area set by offset, L short for channel charge} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M9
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
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 170 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {input pair quarter, area set by offset, L short for channel charge} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M10
L=7
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {diode load, narrow and long for a gain near 4} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M11
L=7
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {diode load, narrow and long for a gain near 4} 1140 245 0 0 0.2 0.2 {}
