v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ml[15:0] dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rml dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sl[15:0] dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=slb[15:0] dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=bl[15:0] dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=blb[15:0] dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=wl[15:0] dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 80 -80 100 -80 {}
L 4 80 -50 100 -50 {}
L 4 80 80 100 80 {}
T {ml[15:0]} -75 -84 0 0 0.15 0.15 {}
T {rml} -75 -54 0 0 0.15 0.15 {}
T {sl[15:0]} -75 -24 0 0 0.15 0.15 {}
T {slb[15:0]} -75 6 0 0 0.15 0.15 {}
T {bl[15:0]} -75 36 0 0 0.15 0.15 {}
T {blb[15:0]} -75 66 0 0 0.15 0.15 {}
T {wl[15:0]} 75 -84 0 1 0.15 0.15 {}
T {vdd} 75 -54 0 1 0.15 0.15 {}
T {vss} 75 76 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -115 0 0 0.2 0.2 {hcenter=true}
