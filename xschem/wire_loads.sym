v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=se dir=inout}
L 4 -80 -60 -60 -60 {}
T {se} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pre_b dir=inout}
L 4 -80 -40 -60 -40 {}
T {pre_b} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sen dir=inout}
L 4 -80 -20 -60 -20 {}
T {sen} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=wen dir=inout}
L 4 -80 0 -60 0 {}
T {wen} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clr dir=inout}
L 4 -80 20 -60 20 {}
T {clr} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=frst dir=inout}
L 4 -80 40 -60 40 {}
T {frst} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rml dir=inout}
L 4 -80 60 -60 60 {}
T {rml} -55 56 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=match[15:0] dir=inout}
L 4 80 -40 60 -40 {}
T {match[15:0]} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vss dir=inout}
L 4 80 -60 60 -60 {}
T {vss} 55 -64 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -95 0 0 0.2 0.2 {hcenter=true}
