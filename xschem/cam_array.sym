v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=din[15:0] dir=in}
L 4 -120 -100 -100 -100 {}
T {din[15:0]} -95 -104 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=mask[15:0] dir=in}
L 4 -120 -80 -100 -80 {}
T {mask[15:0]} -95 -84 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ck dir=in}
L 4 -120 -60 -100 -60 {}
T {ck} -95 -64 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sen dir=in}
L 4 -120 -40 -100 -40 {}
T {sen} -95 -44 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=wen dir=in}
L 4 -120 -20 -100 -20 {}
T {wen} -95 -24 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=wl[15:0] dir=in}
L 4 -120 0 -100 0 {}
T {wl[15:0]} -95 -4 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=pre_b dir=in}
L 4 -120 20 -100 20 {}
T {pre_b} -95 16 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=se_en dir=in}
L 4 -120 40 -100 40 {}
T {se_en} -95 36 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=clr dir=in}
L 4 -120 60 -100 60 {}
T {clr} -95 56 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=frst dir=in}
L 4 -120 80 -100 80 {}
T {frst} -95 76 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim[3:0] dir=in}
L 4 -120 100 -100 100 {}
T {trim[3:0]} -95 96 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=match[15:0] dir=out}
L 4 120 -100 100 -100 {}
T {match[15:0]} 95 -104 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=vddp dir=inout}
L 4 120 -80 100 -80 {}
T {vddp} 95 -84 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vdd dir=inout}
L 4 120 -60 100 -60 {}
T {vdd} 95 -64 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vss dir=inout}
L 4 120 -40 100 -40 {}
T {vss} 95 -44 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -135 0 0 0.2 0.2 {hcenter=true}
