v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=clk dir=in}
L 4 -80 -80 -60 -80 {}
T {clk} -55 -84 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=search dir=in}
L 4 -80 -60 -60 -60 {}
T {search} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=write dir=in}
L 4 -80 -40 -60 -40 {}
T {write} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=din[15:0] dir=in}
L 4 -80 -20 -60 -20 {}
T {din[15:0]} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=mask[14:0] dir=in}
L 4 -80 0 -60 0 {}
T {mask[14:0]} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=addr[3:0] dir=in}
L 4 -80 20 -60 20 {}
T {addr[3:0]} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim[3:0] dir=in}
L 4 -80 40 -60 40 {}
T {trim[3:0]} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sleep dir=in}
L 4 -80 60 -60 60 {}
T {sleep} -55 56 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=match[15:0] dir=out}
L 4 80 -80 60 -80 {}
T {match[15:0]} 55 -84 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=hit dir=out}
L 4 80 -60 60 -60 {}
T {hit} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=hit_addr[3:0] dir=out}
L 4 80 -40 60 -40 {}
T {hit_addr[3:0]} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=multi dir=out}
L 4 80 -20 60 -20 {}
T {multi} 55 -24 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 80 0 60 0 {}
T {vdd} 55 -4 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 80 20 60 20 {}
T {vss} 55 16 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -115 0 0 0.2 0.2 {hcenter=true}
