v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -100 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=clk dir=in}
L 4 -90 -80 -70 -80 {}
T {clk} -65 -84 0 0 0.15 0.15 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=search dir=in}
L 4 -90 -60 -70 -60 {}
T {search} -65 -64 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=write dir=in}
L 4 -90 -40 -70 -40 {}
T {write} -65 -44 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=addr[3:0] dir=in}
L 4 -90 -20 -70 -20 {}
T {addr[3:0]} -65 -24 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim[3:0] dir=in}
L 4 -90 0 -70 0 {}
T {trim[3:0]} -65 -4 0 0 0.15 0.15 {}
B 5 87.5 -82.5 92.5 -77.5 {name=ck dir=out}
L 4 90 -80 70 -80 {}
T {ck} 65 -84 0 1 0.15 0.15 {}
B 5 87.5 -62.5 92.5 -57.5 {name=pre_b dir=out}
L 4 90 -60 70 -60 {}
T {pre_b} 65 -64 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=sen dir=out}
L 4 90 -40 70 -40 {}
T {sen} 65 -44 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=se_en dir=out}
L 4 90 -20 70 -20 {}
T {se_en} 65 -24 0 1 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=wen dir=out}
L 4 90 0 70 0 {}
T {wen} 65 -4 0 1 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=a[3:0] dir=out}
L 4 90 20 70 20 {}
T {a[3:0]} 65 16 0 1 0.15 0.15 {}
B 5 87.5 37.5 92.5 42.5 {name=t[3:0] dir=out}
L 4 90 40 70 40 {}
T {t[3:0]} 65 36 0 1 0.15 0.15 {}
B 5 87.5 57.5 92.5 62.5 {name=vdd dir=inout}
L 4 90 60 70 60 {}
T {vdd} 65 56 0 1 0.15 0.15 {}
B 5 87.5 77.5 92.5 82.5 {name=vss dir=inout}
L 4 90 80 70 80 {}
T {vss} 65 76 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -115 0 0 0.2 0.2 {hcenter=true}
