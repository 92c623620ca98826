v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ml dir=inout}
L 4 -80 -50 -60 -50 {}
T {ml} -55 -54 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=pre_b dir=in}
L 4 -80 -30 -60 -30 {}
T {pre_b} -55 -34 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=se dir=in}
L 4 -80 -10 -60 -10 {}
T {se} -55 -14 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clr dir=in}
L 4 -80 10 -60 10 {}
T {clr} -55 6 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=frst dir=in}
L 4 -80 30 -60 30 {}
T {frst} -55 26 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=match dir=out}
L 4 80 -50 60 -50 {}
T {match} 55 -54 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
L 4 80 -30 60 -30 {}
T {vdd} 55 -34 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
L 4 80 -10 60 -10 {}
T {vss} 55 -14 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {hcenter=true}
