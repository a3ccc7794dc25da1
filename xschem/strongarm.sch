v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {clock inverter} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {clock inverter} 240 45 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {tail switch, wide so that the slow corner decides in a few ns} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4
L=0.5
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {input pair, low threshold under a 0.9 V input, area for offset, L short for speed} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M5
L=0.5
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {input pair, low threshold under a 0.9 V input, area for offset, L short for speed} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M6
L=0.5
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS, low threshold to engage early at the slow corner} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M7
L=0.5
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS, low threshold to engage early at the slow corner} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {cross-coupled NMOS, L 0.5 for matching} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M9
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {cross-coupled NMOS, L 0.5 for matching} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10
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
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {reset, minimum} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M11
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
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {reset, minimum} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12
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
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {reset, minimum} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vssa}
T {reset, minimum} -60 445 0 0 0.2 0.2 {}
