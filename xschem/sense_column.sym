v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ml[15:0] dir=inout}
L 4 -100 -70 -80 -70 {}
T {ml[15:0]} -75 -74 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=wl[15:0] dir=in}
L 4 -100 -50 -80 -50 {}
T {wl[15:0]} -75 -54 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pre_b dir=in}
L 4 -100 -30 -80 -30 {}
T {pre_b} -75 -34 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=se dir=in}
L 4 -100 -10 -80 -10 {}
T {se} -75 -14 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clr dir=in}
L 4 -100 10 -80 10 {}
T {clr} -75 6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=frst dir=in}
L 4 -100 30 -80 30 {}
T {frst} -75 26 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sen dir=in}
L 4 -100 50 -80 50 {}
T {sen} -75 46 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=match[15:0] dir=out}
L 4 100 -70 80 -70 {}
T {match[15:0]} 75 -74 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vddp dir=inout}
L 4 100 -50 80 -50 {}
T {vddp} 75 -54 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 100 -30 80 -30 {}
T {vdd} 75 -34 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
L 4 100 -10 80 -10 {}
T {vss} 75 -14 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -105 0 0 0.2 0.2 {hcenter=true}
