v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s dir=in}
L 4 -100 0 -80 0 {}
T {s} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=r dir=in}
L 4 -100 20 -80 20 {}
T {r} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 4 80 0 100 0 {}
T {q} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
L 4 80 20 100 20 {}
T {qb} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdda dir=inout}
L 4 80 40 100 40 {}
T {vdda} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vssa dir=inout}
L 4 80 60 100 60 {}
T {vssa} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
