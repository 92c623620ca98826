v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=din[15:0] dir=in}
L 4 -100 -120 -80 -120 {}
T {din[15:0]} -75 -124 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=mask[15:0] dir=in}
L 4 -100 -90 -80 -90 {}
T {mask[15:0]} -75 -94 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ck dir=in}
L 4 -100 -60 -80 -60 {}
T {ck} -75 -64 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sen dir=in}
L 4 -100 -30 -80 -30 {}
T {sen} -75 -34 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=wen dir=in}
L 4 -100 0 -80 0 {}
T {wen} -75 -4 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=sl[15:0] dir=out}
L 4 100 -120 80 -120 {}
T {sl[15:0]} 75 -124 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=slb[15:0] dir=out}
L 4 100 -90 80 -90 {}
T {slb[15:0]} 75 -94 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=bl[15:0] dir=inout}
L 4 100 -60 80 -60 {}
T {bl[15:0]} 75 -64 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=blb[15:0] dir=inout}
L 4 100 -30 80 -30 {}
T {blb[15:0]} 75 -34 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=vddp dir=inout}
L 4 100 90 80 90 {}
T {vddp} 75 86 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
L 4 100 120 80 120 {}
T {vss} 75 116 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -155 0 0 0.2 0.2 {hcenter=true}
