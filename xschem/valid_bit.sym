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
B 5 -82.5 -42.5 -77.5 -37.5 {name=ml dir=inout}
L 4 -80 -40 -60 -40 {}
T {ml} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=wl dir=in}
L 4 -80 -20 -60 -20 {}
T {wl} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clr dir=in}
L 4 -80 0 -60 0 {}
T {clr} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sen dir=in}
L 4 -80 20 -60 20 {}
T {sen} -55 16 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 80 -40 60 -40 {}
T {vdd} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 80 -20 60 -20 {}
T {vss} 55 -24 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
