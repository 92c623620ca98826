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
B 5 -92.5 -52.5 -87.5 -47.5 {name=clk dir=in}
L 4 -90 -50 -70 -50 {}
T {clk} -65 -54 0 0 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=search dir=in}
L 4 -90 -30 -70 -30 {}
T {search} -65 -34 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=write dir=in}
L 4 -90 -10 -70 -10 {}
T {write} -65 -14 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=din[15:0] dir=in}
L 4 -90 10 -70 10 {}
T {din[15:0]} -65 6 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=addr[3:0] dir=in}
L 4 -90 30 -70 30 {}
T {addr[3:0]} -65 26 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=trim[3:0] dir=in}
L 4 -90 50 -70 50 {}
T {trim[3:0]} -65 46 0 0 0.15 0.15 {}
B 5 87.5 -52.5 92.5 -47.5 {name=match[15:0] dir=out}
L 4 90 -50 70 -50 {}
T {match[15:0]} 65 -54 0 1 0.15 0.15 {}
B 5 87.5 -32.5 92.5 -27.5 {name=vdd dir=inout}
L 4 90 -30 70 -30 {}
T {vdd} 65 -34 0 1 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vss dir=inout}
L 4 90 -10 70 -10 {}
T {vss} 65 -14 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {hcenter=true}
