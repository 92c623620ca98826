v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ml dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=sl dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=slb dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=bl dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=blb dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=wl dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=vdd dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 -50 80 -50 {}
L 4 60 50 80 50 {}
T {ml} -55 -54 0 0 0.15 0.15 {}
T {sl} -55 -34 0 0 0.15 0.15 {}
T {slb} -55 -14 0 0 0.15 0.15 {}
T {bl} -55 6 0 0 0.15 0.15 {}
T {blb} -55 26 0 0 0.15 0.15 {}
T {wl} -55 46 0 0 0.15 0.15 {}
T {vdd} 55 -54 0 1 0.15 0.15 {}
T {vss} 55 46 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
