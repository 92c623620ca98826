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
B 5 -82.5 -52.5 -77.5 -47.5 {name=din dir=in}
L 4 -80 -50 -60 -50 {}
T {din} -55 -54 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=mask dir=in}
L 4 -80 -30 -60 -30 {}
T {mask} -55 -34 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk dir=in}
L 4 -80 -10 -60 -10 {}
T {clk} -55 -14 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=sen dir=in}
L 4 -80 10 -60 10 {}
T {sen} -55 6 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=q dir=out}
L 4 80 -50 60 -50 {}
T {q} 55 -54 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=sl dir=out}
L 4 80 -30 60 -30 {}
T {sl} 55 -34 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=slb dir=out}
L 4 80 -10 60 -10 {}
T {slb} 55 -14 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 80 10 60 10 {}
T {vdd} 55 6 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 80 30 60 30 {}
T {vss} 55 26 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {hcenter=true}
