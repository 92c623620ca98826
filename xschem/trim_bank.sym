v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rml dir=inout}
L 4 -80 -10 -60 -10 {}
T {rml} -55 -14 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=trim[3:0] dir=in}
L 4 -80 10 -60 10 {}
T {trim[3:0]} -55 6 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
L 4 80 -10 60 -10 {}
T {vdd} 55 -14 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 80 10 60 10 {}
T {vss} 55 6 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
