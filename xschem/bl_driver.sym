v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=q dir=in}
L 4 -80 -30 -60 -30 {}
T {q} -55 -34 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=wen dir=in}
L 4 -80 -10 -60 -10 {}
T {wen} -55 -14 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bl dir=inout}
L 4 80 -30 60 -30 {}
T {bl} 55 -34 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=blb dir=inout}
L 4 80 -10 60 -10 {}
T {blb} 55 -14 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 80 10 60 10 {}
T {vdd} 55 6 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 80 30 60 30 {}
T {vss} 55 26 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
