v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-to-16 word-line decoder from kit cells, each word line gated by wen} 0 -420 0 0 0.3 0.3 {}
T {address complements} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -200 0 0 {name=xinv[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -200 0 0 {name=l1 lab=a[3:0]}
C {lab_pin.sym} 140 -200 0 1 {name=l2 lab=an[3:0]}
T {full decode} 240 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 300 -200 0 0 {name=xdec[15:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 -260 0 0 {name=l3 lab=a[3],a[3],a[3],a[3],a[3],a[3],a[3],a[3],an[3],an[3],an[3],an[3],an[3],an[3],an[3],an[3]}
C {lab_pin.sym} 240 -220 0 0 {name=l4 lab=a[2],a[2],a[2],a[2],an[2],an[2],an[2],an[2],a[2],a[2],a[2],a[2],an[2],an[2],an[2],an[2]}
C {lab_pin.sym} 240 -180 0 0 {name=l5 lab=a[1],a[1],an[1],an[1],a[1],a[1],an[1],an[1],a[1],a[1],an[1],an[1],a[1],a[1],an[1],an[1]}
C {lab_pin.sym} 240 -140 0 0 {name=l6 lab=a[0],an[0],a[0],an[0],a[0],an[0],a[0],an[0],a[0],an[0],a[0],an[0],a[0],an[0],a[0],an[0]}
C {lab_pin.sym} 360 -200 0 1 {name=l7 lab=sel[15:0]}
T {x2 drive for 32 access gates and 60 um of wire} 440 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 500 -200 0 0 {name=xwl[15:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 -220 0 0 {name=l8 lab=sel[15:0]}
C {lab_pin.sym} 440 -180 0 0 {name=l9 lab=wen}
C {lab_pin.sym} 560 -200 0 1 {name=l10 lab=wl[15:0]}
C {ipin.sym} 2000 -300 0 0 {name=p11 lab=a[3:0]}
C {ipin.sym} 2000 -270 0 0 {name=p12 lab=wen}
C {opin.sym} 2000 -240 0 0 {name=p13 lab=wl[15:0]}
C {iopin.sym} 2000 -210 0 0 {name=p14 lab=vdd}
C {iopin.sym} 2000 -180 0 0 {name=p15 lab=vss}
