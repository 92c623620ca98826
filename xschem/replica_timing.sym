v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=rml dir=inout}
L 4 -90 -60 -70 -60 {}
T {rml} -65 -64 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=trim[3:0] dir=in}
L 4 -90 -40 -70 -40 {}
T {trim[3:0]} -65 -44 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=pre_b dir=in}
L 4 -90 -20 -70 -20 {}
T {pre_b} -65 -24 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=se_en dir=in}
L 4 -90 0 -70 0 {}
T {se_en} -65 -4 0 0 0.15 0.15 {}
B 5 87.5 -62.5 92.5 -57.5 {name=se dir=out}
L 4 90 -60 70 -60 {}
T {se} 65 -64 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vddp dir=inout}
L 4 90 -40 70 -40 {}
T {vddp} 65 -44 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vss dir=inout}
L 4 90 -20 70 -20 {}
T {vss} 65 -24 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -95 0 0 0.2 0.2 {hcenter=true}
