v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=match[15:0] dir=in}
L 4 -90 0 -70 0 {}
T {match[15:0]} -65 -4 0 0 0.15 0.15 {}
B 5 87.5 -52.5 92.5 -47.5 {name=hit dir=out}
L 4 90 -50 70 -50 {}
T {hit} 65 -54 0 1 0.15 0.15 {}
B 5 87.5 -32.5 92.5 -27.5 {name=hit_addr[3:0] dir=out}
L 4 90 -30 70 -30 {}
T {hit_addr[3:0]} 65 -34 0 1 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=multi dir=out}
L 4 90 -10 70 -10 {}
T {multi} 65 -14 0 1 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=vdd dir=inout}
L 4 90 30 70 30 {}
T {vdd} 65 26 0 1 0.15 0.15 {}
B 5 87.5 47.5 92.5 52.5 {name=vss dir=inout}
L 4 90 50 70 50 {}
T {vss} 65 46 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {hcenter=true}
