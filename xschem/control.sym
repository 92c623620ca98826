v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=clk dir=in}
L 4 -80 -100 -60 -100 {}
T {clk} -55 -104 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=search dir=in}
L 4 -80 -80 -60 -80 {}
T {search} -55 -84 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=write dir=in}
L 4 -80 -60 -60 -60 {}
T {write} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=addr[3:0] dir=in}
L 4 -80 -40 -60 -40 {}
T {addr[3:0]} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim[3:0] dir=in}
L 4 -80 -20 -60 -20 {}
T {trim[3:0]} -55 -24 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=ck dir=out}
L 4 80 -100 60 -100 {}
T {ck} 55 -104 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=pre_b dir=out}
L 4 80 -80 60 -80 {}
T {pre_b} 55 -84 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=sen dir=out}
L 4 80 -60 60 -60 {}
T {sen} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=se_en dir=out}
L 4 80 -40 60 -40 {}
T {se_en} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=wen dir=out}
L 4 80 -20 60 -20 {}
T {wen} 55 -24 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=a[3:0] dir=out}
L 4 80 0 60 0 {}
T {a[3:0]} 55 -4 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=t[3:0] dir=out}
L 4 80 20 60 20 {}
T {t[3:0]} 55 16 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=clr dir=out}
L 4 80 40 60 40 {}
T {clr} 55 36 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
L 4 80 60 60 60 {}
T {vdd} 55 56 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 80 80 60 80 {}
T {vss} 55 76 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -135 0 0 0.2 0.2 {hcenter=true}
