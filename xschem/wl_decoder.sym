v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a[3:0] dir=in}
L 4 -80 -20 -60 -20 {}
T {a[3:0]} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=wen dir=in}
L 4 -80 0 -60 0 {}
T {wen} -55 -4 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=wl[15:0] dir=out}
L 4 80 -20 60 -20 {}
T {wl[15:0]} 55 -24 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 80 0 60 0 {}
T {vdd} 55 -4 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 80 20 60 20 {}
T {vss} 55 16 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -55 0 0 0.2 0.2 {hcenter=true}
